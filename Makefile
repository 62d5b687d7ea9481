# ----------------------------------------------------------------------------
# Makefile    Epilot build, benches and sign-off
# ----------------------------------------------------------------------------

PYTHON         ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
SIGNOFF        ?= signoff
CONFIG         := signoff/epilot.toml
CORE           := signoff/epilot_core.toml

.PHONY: all lock test check signoff gds extracted coupling mim_overlap headroom layout_png gmid conduction range whole startup stability crossings ports setup clean \
        model yield counter flow cosim plots bank_png power_png spectrum_png phase_noise_png powerdown wake_png

# Typical lock result
all: lock

lock: extracted
	$(SIGNOFF) sim $(CONFIG) lock --corner tt --samples 0

range: extracted
	$(SIGNOFF) sim $(CONFIG) range --corner tt

whole: extracted
	$(SIGNOFF) sim $(CONFIG) whole --corner tt

# Power-down currents at every corner, and the wake-up at the slow one
powerdown: extracted
	$(SIGNOFF) sim $(CONFIG) powerdown --corner tt,ss_cold,ff_hot --samples 0

# The bias block alone, so no extraction
startup:
	$(SIGNOFF) sim $(CONFIG) startup --corner tt

stability: extracted
	$(SIGNOFF) sim $(CONFIG) stability --corner tt

model: extracted
	$(SIGNOFF) sim $(CONFIG) model --corner ss_cold --samples 0

# Stretch row: the model's lock yield over 200 seeds at the slow corner, which
# CI skips
yield: extracted
	$(SIGNOFF) sim $(CONFIG) model --corner ss_cold --samples 200 -D model_seeds=run --out build/yield

counter:
	$(SIGNOFF) sim $(CONFIG) counter

flow:
	$(SIGNOFF) sim $(CONFIG) flow

# The counter under ngspice on an ideal divout
cosim:
	$(PYTHON) -m epilot.cosim build/cosim
	ngspice -b benches/counter_cosim.sp > build/cosim/ngspice.log 2>&1; status=$$?; \
	grep -E '^((count|expected|done) = |error|cosim )' build/cosim/ngspice.log; \
	test $$status -eq 0 && grep -q '^cosim PASS' build/cosim/ngspice.log \
	|| { echo "cosim FAIL: ngspice exit $$status, log in build/cosim/ngspice.log"; exit 1; }

# Port figures for integration at the three corners, rerun after any change to the blocks
ports: extracted
	$(SIGNOFF) sim benches/ports.toml ports --out build/ports

# Crossings of the corner ranges, the end codes' start-up and the production
# test's code choice at the hot crossings, the reference from -6 to +6 dBm, the
# poly contacts, the pair current loop's step, the mismatch seeds at -3 dBm,
# the held code, the wake-up beyond its row and power-down in test mode, once
crossings: extracted
	-$(SIGNOFF) sim benches/crossings.toml lock startup stability --samples 0 --out build/crossings/corners
	-$(SIGNOFF) sim benches/crossings.toml freerun tester --corner ss_hot,ss_hot_high_rc,ff_high_rc --samples 0 --out build/crossings/start
	-$(SIGNOFF) sim $(CONFIG) lock --corner tt,ss_cold,ff_hot --samples 0 --at ref_dbm=-6,-3,-2,2,3,4,5,6 --out build/crossings/power
	-$(SIGNOFF) sim benches/contacts.toml lock range --corner tt --out build/crossings/contacts/tt
	-$(SIGNOFF) sim benches/contacts.toml lock range --corner tt -D extraction=fingers --out build/crossings/contacts/tt_bare
	-$(SIGNOFF) sim benches/contacts.toml lock --corner ss_cold --at ref_dbm=-3 --out build/crossings/contacts/ss_cold
	-$(SIGNOFF) sim benches/contacts.toml lock --corner ss_cold --at ref_dbm=-3 -D extraction=fingers --out build/crossings/contacts/ss_cold_bare
	-$(SIGNOFF) sim benches/step.toml step --out build/crossings/step
	-$(SIGNOFF) sim $(CONFIG) lock --corner ss_cold --samples 10 --at ref_dbm=-3 --out build/crossings/seeds
	-$(SIGNOFF) sim $(CONFIG) powerdown --corner tt,ff_hot --samples 0 -D wake_corners=all --out build/crossings/wake/corners
	-$(SIGNOFF) sim $(CONFIG) powerdown --corner tt,ss_cold,ff_hot --samples 0 --at ref_dbm=-3,3 -D wake_corners=all --out build/crossings/wake/power
	-$(SIGNOFF) sim benches/pdtest.toml pdtest --out build/crossings/pdtest
	$(PYTHON) -m epilot.ref_rating build/crossings/power
	$(PYTHON) -m epilot.held_code --out build/crossings/held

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

# The simulated netlist carries each generic poly strip's licons and the
# metal between the sense points and the strips, reckoned from the drawn
# squares and cuts of layout/epilot_core.py (resistor_array): 0.06 ohm of
# cs plate and vias in R1's path, 11 ohm of metal 1 links in the target's.
extracted: gds
	$(SIGNOFF) extract $(CORE) epilot_core
	$(PYTHON) layout/merge_fingers.py build/extracted/epilot_core.spice build/extracted/epilot_core_fingers.spice
	$(PYTHON) -m epilot.netlist build/extracted/epilot_core_fingers.spice epilot_core
	$(PYTHON) -m epilot.contacts build/extracted/epilot_core_fingers.spice build/extracted/epilot_core_merged.spice \
	    --series cs=0.06 --series target=11

# p/n balance of the tank and gate nodes in the extraction
coupling: extracted
	$(PYTHON) layout/coupling.py build/extracted/epilot_core.spice --limit 5

# Magic's excess MIM plate capacitance, each size alone, and the core's
# netlist without it
mim_overlap: extracted
	$(PYTHON) layout/mim_overlap.py measure build/mim_overlap
	$(PYTHON) layout/mim_overlap.py remove build/extracted/epilot_core_merged.spice build/mim_overlap/excess.txt \
	    build/extracted/epilot_core_nooverlap.spice

# The tester's code at the corners and crossings, with and without the excess
headroom: mim_overlap
	$(SIGNOFF) sim benches/headroom.toml code --out build/headroom/magic
	$(SIGNOFF) sim benches/headroom.toml code -D extraction=nooverlap --out build/headroom/nooverlap

layout_png: gds
	$(KLAYOUT_PYTHON) layout/render_png.py build/gds/epilot_core.gds doc/epilot_core_layout.png

# Sizing tables and the pre-generator sweep
gmid:
	$(PYTHON) -m epilot.gmid --out build/gmid

conduction:
	$(PYTHON) -m epilot.conduction --out build/conduction --plot doc/conduction_angle.png

# Datasheet curves, each from its own runs outside CI
plots: conduction bank_png power_png spectrum_png phase_noise_png layout_png wake_png

bank_png: extracted
	$(SIGNOFF) sim benches/plots.toml bank --out build/plots/bank
	$(PYTHON) -m epilot.plots bank build/plots/bank doc/bank_code.png

power_png: extracted
	$(SIGNOFF) sim $(CONFIG) range --corner tt,ss_cold,ff_hot --samples 0 --at ref_dbm=-3,-1.5,0,1.5,3 --out build/plots/power
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 --at ref_dbm=-3,0,3 --out build/plots/power_model
	$(PYTHON) -m epilot.plots power build/plots/power doc/lock_range_power.png --model build/plots/power_model

spectrum_png: extracted
	$(SIGNOFF) sim $(CONFIG) lock --corner tt --samples 0 --out build/plots/lock
	$(PYTHON) -m epilot.plots spectrum build/plots/lock/spec/lock/tt/*_lock2400/wave.txt doc/spectrum_2400.png --f-lo-mhz 2400

phase_noise_png: extracted
	$(SIGNOFF) sim $(CONFIG) model --corner ss_cold --samples 0 --out build/plots/model
	$(PYTHON) -m epilot.plots phase_noise build/plots/model/spec/model/ss_cold/phase_noise.txt doc/phase_noise.png

wake_png: extracted
	$(SIGNOFF) sim $(CONFIG) powerdown --corner ss_cold --samples 0 --out build/plots/wake
	$(PYTHON) -m epilot.plots wake build/plots/wake/spec/powerdown/ss_cold doc/wake_up.png

clean:
	rm -rf build
