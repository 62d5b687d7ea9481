# ----------------------------------------------------------------------------
# Makefile    Epilot build, benches and sign-off
# ----------------------------------------------------------------------------

PYTHON         ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
SIGNOFF        ?= signoff
CONFIG         := signoff/epilot.toml
CORE           := signoff/epilot_core.toml

.PHONY: all lock test check signoff gds extracted layout_png gmid conduction range whole startup stability crossings setup clean

# Typical lock result
all: lock

lock: extracted
	$(SIGNOFF) sim $(CONFIG) lock --corner tt --samples 0

range: extracted
	$(SIGNOFF) sim $(CONFIG) range --corner tt

whole: extracted
	$(SIGNOFF) sim $(CONFIG) whole --corner tt

startup: extracted
	$(SIGNOFF) sim $(CONFIG) startup --corner tt

stability: extracted
	$(SIGNOFF) sim $(CONFIG) stability --corner tt

# Crossings of the corner ranges and the reference at -1 and +1 dBm, once
crossings: extracted
	$(SIGNOFF) sim benches/crossings.toml lock startup stability --samples 0 --out build/crossings/corners
	$(SIGNOFF) sim $(CONFIG) lock --samples 0 --at ref_dbm=-1,1 --out build/crossings/power

# Python packages that the benches, tests and make targets import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Unit tests of the measurement code, then the whole sign-off
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: extracted
	$(SIGNOFF) run $(CORE)
	$(SIGNOFF) run $(CONFIG)

# The drawn core, its extraction with merged fingers, and its picture
gds:
	$(PYTHON) layout/epilot_core.py

extracted: gds
	$(SIGNOFF) extract $(CORE) epilot_core
	$(PYTHON) layout/merge_fingers.py build/extracted/epilot_core.spice build/extracted/epilot_core_merged.spice

layout_png: gds
	$(KLAYOUT_PYTHON) layout/render_png.py build/gds/epilot_core.gds doc/epilot_core_layout.png

# Sizing tables and the pre-generator sweep
gmid:
	$(PYTHON) -m epilot.gmid --out build/gmid

conduction:
	$(PYTHON) -m epilot.conduction --out build/conduction --plot doc/conduction_angle.png

clean:
	rm -rf build
