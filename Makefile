# ------------------------------------------------------------------------
# Makefile   build, simulate and sign off Forvel
# ------------------------------------------------------------------------

CONFIG  := signoff/forvel.toml
CORNER  ?= typical
JOBS    ?= $(shell nproc)
PYTHON  ?= python3

.PHONY: all build frames top bench mc sweep unit test pending clean

all: build

# ---------------------------------------------------------------- build
build: build/forvel_ctl.vvp

build/forvel_ctl.vvp: rtl/forvel_ctl.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s forvel_ctl -o $@ $<

# The tester frames are typed out by a script and committed with it.
frames: benches/top_frames.inc

benches/top_frames.inc: scripts/frames.py
	$(PYTHON) scripts/frames.py --output $@

# ---------------------------------------------------------------- simulation
# Whole circuit in test mode at one corner (CORNER=slow_cold and so on)
top: build
	signoff sim $(CONFIG) top_test --corner $(CORNER) -j $(JOBS) --out build/sim/top_test

# Any one bench at one corner: make bench BENCH=thd CORNER=slow_cold
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS) --out build/sim/$(BENCH)

# Gain-2 setting over the 40 fixed-seed mismatch samples
mc: build
	signoff sim $(CONFIG) gain2_mc --corner slow_cold --samples 40 -j $(JOBS) --out build/sim/gain2_mc

# Gain and bandwidth against Vb at one corner, plotted to build/sweep
sweep:
	signoff sim $(CONFIG) gain_sweep --corner $(CORNER) --out build/sim/gain_sweep
	@mkdir -p build/sweep
	$(PYTHON) scripts/plot_gain.py build/sim/gain_sweep/spec/gain_sweep/$(CORNER) \
	    --output build/sweep/gain_$(CORNER).png --title "forvel, schematic, $(CORNER)"

# ---------------------------------------------------------------- tests
# Known-answer tests of the waveform measurements
unit:
	$(PYTHON) -m unittest discover -s tests -v

# ---------------------------------------------------------------- sign-off
test: build unit
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "---------------------------------------------------------------- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
