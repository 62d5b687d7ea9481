# ----------------------------------------------------------------------------
# Makefile    Epilot build, benches and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/epilot.toml

.PHONY: all lock test check signoff gmid conduction range whole startup stability crossings setup clean

# Typical lock result
all: lock

lock:
	$(SIGNOFF) sim $(CONFIG) lock --corner tt --samples 0

range:
	$(SIGNOFF) sim $(CONFIG) range --corner tt

whole:
	$(SIGNOFF) sim $(CONFIG) whole --corner tt

startup:
	$(SIGNOFF) sim $(CONFIG) startup --corner tt

stability:
	$(SIGNOFF) sim $(CONFIG) stability --corner tt

# Crossings of the corner ranges and the reference at -1 and +1 dBm, once
crossings:
	$(SIGNOFF) sim benches/crossings.toml lock startup stability --samples 0 --out build/crossings/corners
	$(SIGNOFF) sim $(CONFIG) lock --samples 0 --at ref_dbm=-1,1 --out build/crossings/power

# Python packages that the benches, tests and make targets import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Unit tests of the measurement code, then the whole sign-off
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# Sizing tables and the pre-generator sweep
gmid:
	$(PYTHON) -m epilot.gmid --out build/gmid

conduction:
	$(PYTHON) -m epilot.conduction --out build/conduction --plot doc/conduction_angle.png

clean:
	rm -rf build
