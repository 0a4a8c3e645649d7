# cuasdac build, demonstration and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
WHOLE_RUN := build/signoff/cuasdac.sim.whole/spec/whole/tt

.PHONY: all setup rtl streams coefficients demo test pytest logic cosim signoff comparator clean

all: rtl streams coefficients

# Python packages that the tools and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Controller for d_cosim
rtl: build/cal/cuasdac_cal_cosim

build/cal/cuasdac_cal_cosim: rtl/cuasdac_cal_cosim.sv rtl/cuasdac_cal.sv
	mkdir -p build/cal
	iverilog -g2012 -o $@ $^

# Committed streams and coefficients must match their generators
streams: setup
	$(PYTHON) tools/streams.py --check

coefficients: setup
	$(PYTHON) tools/coefficients.py

# Whole macro at tt: calibration time, carrier and its spectrum
demo: setup rtl
	$(SIGNOFF) sim signoff/cuasdac.toml whole --corner tt
	$(PYTHON) tools/plot_spectrum.py $(WHOLE_RUN) build/whole_spectrum.png

# Measurement and logic tests, then sign-off of every configuration
test: all pytest logic cosim signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/cuasdac_cal_tb tb/cuasdac_cal_tb.sv rtl/cuasdac_cal.sv
	vvp -n build/logic/cuasdac_cal_tb | tee build/logic/run.log
	grep -q '^BENCH PASS' build/logic/run.log

cosim:
	sh tests/cosim/run.sh

signoff: rtl
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build

# Comparator decision, noise and offset, plain ngspice runs recorded in the datasheet
COMPARATOR_CORNERS := tt:27:1.8 ss:-40:1.62 ss:85:1.62 ff:-40:1.98

comparator:
	mkdir -p build/comparator
	for corner in $(COMPARATOR_CORNERS); do \
	    set -- $$(echo $$corner | tr ':' ' '); \
	    for deck in comp_decide comp_noise; do \
	        sed -e "s|combined/sky130.lib.spice tt$$|combined/sky130.lib.spice $$1|" \
	            -e "s|^\.temp .*|.temp $$2|" -e "s|^\.param vdd=.*|.param vdd=$$3|" \
	            -e "s|\.\./cells/|$(CURDIR)/cells/|" benches/$$deck.sp > build/comparator/$${deck}_$$1_$$2.sp; \
	        echo "running $$deck at $$1 $$2 C $$3 V"; \
	        (cd build/comparator && printf 'set num_threads=1\nset ngbehavior=hsa\n' > .spiceinit && \
	         ngspice -b $${deck}_$$1_$$2.sp > $${deck}_$$1_$$2.log 2>&1) || exit 1; \
	        grep -E '^[a-z_0-9]+ = ' build/comparator/$${deck}_$$1_$$2.log; \
	    done; \
	done
	bash benches/comp_offset_sweep.sh $(CURDIR)/build/comparator/offset 1 30
