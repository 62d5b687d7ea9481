# ----------------------------------------------------------------------------
# Makefile    Epilot build, benches and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/epilot.toml

.PHONY: all lock test check signoff gmid conduction range whole startup clean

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
