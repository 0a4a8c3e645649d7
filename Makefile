# cuasdac build, demonstration and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
WHOLE_RUN := build/signoff/cuasdac.sim.whole/spec/whole/tt

.PHONY: all setup rtl layout extracted streams coefficients demo test pytest logic cosim signoff clean \
	comparator trim-sweep mismatch crossed noise model-cases rc-check gradient

all: rtl layout extracted streams coefficients

# Python packages that the tools and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Controller for d_cosim
rtl: build/cal/cuasdac_cal_cosim

build/cal/cuasdac_cal_cosim: rtl/cuasdac_cal_cosim.sv rtl/cuasdac_cal.sv
	mkdir -p build/cal
	iverilog -g2012 -o $@ $^

# Drawn core from its Magic script, for signoff/cuasdac_core.toml
PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/cuasdac_core.gds

build/layout/cuasdac_core.gds: layout/cuasdac_core.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/layout/magic.log 2>&1
	@grep '^cuasdac_core:' build/layout/magic.log
	test -s $@

# Core netlist for the benches: Magic's resistance extraction, fingers merged, and the
# resistance of outp, outn, vrefp and vrefn reduced onto their device terminals
extracted: build/extracted/cuasdac_core_wired.spice

build/extracted/cuasdac_core_wired.spice: build/layout/cuasdac_core.gds tools/wires.py tools/merge_fingers.py
	$(SIGNOFF) extract signoff/cuasdac_core.toml -D core_netlist= --to build/extracted/magic cuasdac_core
	$(PYTHON) tools/wires.py reduce build/extracted/magic/cuasdac_core.spice $@
	$(PYTHON) tools/wires.py figures $@

# Committed streams and coefficients must match their generators
streams: setup
	$(PYTHON) tools/streams.py --check --model build/streams

coefficients: setup
	$(PYTHON) tools/coefficients.py

# Whole macro at tt: calibration time, carrier and its spectrum
demo: setup rtl extracted
	$(SIGNOFF) sim signoff/cuasdac.toml whole --corner tt
	$(PYTHON) tools/plot_spectrum.py $(WHOLE_RUN) build/whole_spectrum.png

# Measurement and logic tests, then sign-off of every configuration
# The build and the tests run side by side, because the resistance extraction takes minutes.
test:
	$(MAKE) -j4 all pytest logic cosim
	$(MAKE) signoff

# The wire tests read the drawn core's resistance extraction
pytest: setup extracted
	$(PYTHON) -m pytest -q tests

logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/cuasdac_cal_tb tb/cuasdac_cal_tb.sv rtl/cuasdac_cal.sv
	vvp -n build/logic/cuasdac_cal_tb | tee build/logic/run.log
	grep -q '^BENCH PASS' build/logic/run.log

cosim:
	sh tests/cosim/run.sh

# Both configurations run at once, so that the core's short runs fill the cores that the
# macro's long runs leave idle; each log is printed when its run ends.
signoff: rtl extracted
	mkdir -p build/logs
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config, log in build/logs/$$name.log"; \
	    ( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	      echo "== $$config"; cat build/logs/$$name.log ) & \
	done; wait
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    test "$$(cat build/logs/$$name.status)" = 0 || { echo "signoff run $$config failed"; exit 1; }; \
	done
	@echo "== open items, signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

# Runs outside CI, each recorded in the datasheet
CORNERS := tt,ss_cold,ss_hot,ff_cold

# Comparator decision, noise, step response and offset
comparator:
	$(SIGNOFF) sim signoff/cuasdac.toml comp_decide comp_noise comp_settle --corner $(CORNERS) \
	    --out build/signoff/comparator
	$(SIGNOFF) sim signoff/cuasdac.toml comp_offset --corner tt,ss_cold,ff_cold --samples 30 \
	    --out build/signoff/comp_offset

# Trim ladder over all 64 codes
trim-sweep: extracted
	$(SIGNOFF) sim signoff/cuasdac.toml trim_sweep --corner $(CORNERS) --out build/signoff/trim_sweep

# Centre pair before trim over 200 mismatch samples
mismatch: extracted
	$(SIGNOFF) sim signoff/cuasdac.toml pair_draw --corner tt --samples 200 --out build/signoff/pair_draw

# Each block's shortest bench at the crossed corners
crossed: rtl extracted
	$(SIGNOFF) sim corners/crossed.toml clkbuf clkdiv trim levels comp_decide core --out build/signoff/crossed

# Output noise of the array and drivers, one corner at a time
# The schematic core is used, so no layout build is needed. The extraction holds the same
# units and adds under an ohm of wiring to each output, whose noise is negligible beside them.
# Each corner has its own folder, because every run empties the one it writes.
noise:
	for corner in tt ss_cold ss_hot ff_cold; do \
	    $(SIGNOFF) sim signoff/cuasdac.toml noise --schematic --corner $$corner \
	        --out build/signoff/noise/$$corner || exit 1; \
	done

# The drawn core's benches on Magic's full resistance extraction at tt and ff_cold, the
# reference for the reduced netlist of make extracted (about 40 minutes on four cores)
rc-check: layout
	$(SIGNOFF) sim signoff/cuasdac_core.toml core core_levels --corner tt,ff_cold -D core_netlist= \
	    -j 4 --out build/signoff/rc_check

# Static levels and the centre pair at tt with the units' resistance 1 % low at the array's
# left end and 1 % high at its right end, against the same runs without the gradient
GRADIENT_RUN := build/signoff/gradient
gradient: extracted
	$(PYTHON) tools/gradient.py build/extracted/cuasdac_core_wired.spice build/layout/cuasdac_core.units \
	    $(GRADIENT_RUN)_netlist/cuasdac_core.spice --percent 1
	$(SIGNOFF) sim signoff/cuasdac_core.toml core_levels pair_draw --corner tt --out $(GRADIENT_RUN)_base
	$(SIGNOFF) sim signoff/cuasdac_core.toml core_levels pair_draw --corner tt \
	    -D core_netlist=$(GRADIENT_RUN)_netlist/cuasdac_core.spice --out $(GRADIENT_RUN)
	$(PYTHON) tools/tap_weights.py $(GRADIENT_RUN)_base/spec/core_levels/tt/levels.dat \
	    $(GRADIENT_RUN)/spec/core_levels/tt/levels.dat

# Design-review cases of the model, at tt unless named
# IM3 with the 1 ohm feeds left out, and with no edge charge; the model's static levels at tt
# and ff_cold, for levels.inl_pct; the agreement after two different pasts.
model-cases: all
	MODEL_FEED=0 $(SIGNOFF) sim signoff/cuasdac.toml model --corner tt --samples 0 \
	    --out build/signoff/model_no_feed
	MODEL_CHARGE=0 $(SIGNOFF) sim signoff/cuasdac.toml model --corner tt --samples 0 \
	    --out build/signoff/model_no_charge
	$(SIGNOFF) sim signoff/cuasdac.toml model_levels --corner tt,ff_cold --out build/signoff/model_levels
	$(SIGNOFF) sim signoff/cuasdac.toml agreement --corner tt --out build/signoff/agreement_first
	AGREEMENT_STREAM=tone_m4dbfs_history $(SIGNOFF) sim signoff/cuasdac.toml agreement --corner tt \
	    --out build/signoff/agreement_other

