# ------------------------------------------------------------------------
# Makefile   build, simulate and sign off Forvel
# ------------------------------------------------------------------------

CONFIG  := signoff/forvel.toml
CONFIGS := signoff/forvel.toml signoff/forvel_core.toml signoff/forvel_crossings.toml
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
top: build layout
	signoff sim $(CONFIG) top_test --corner $(CORNER) -j $(JOBS) --out build/sim/top_test

# Any one bench at one corner: make bench BENCH=thd CORNER=slow_cold
bench: build layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 -j $(JOBS) --out build/sim/$(BENCH)

# Gain-2 setting over the 40 fixed-seed mismatch samples
mc: build layout
	signoff sim $(CONFIG) gain2_mc --corner slow_cold --samples 40 -j $(JOBS) --out build/sim/gain2_mc

# Gain and bandwidth against Vb at one corner, plotted to build/sweep
sweep: build layout
	signoff sim $(CONFIG) gain_sweep --corner $(CORNER) --out build/sim/gain_sweep
	@mkdir -p build/sweep
	$(PYTHON) scripts/plot_gain.py build/sim/gain_sweep/spec/gain_sweep/$(CORNER) \
	    --output build/sweep/gain_$(CORNER).png --title "forvel, extracted core, $(CORNER)"

# ---------------------------------------------------------------- tests
# Known-answer tests of the waveform measurements
unit:
	$(PYTHON) -m unittest discover -s tests -v

# ---------------------------------------------------------------- sign-off
test: build layout unit
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "---------------------------------------------------------------- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

# ---------------------------------------------------------------- layout
# The drawn core. Magic places the kit's generated devices and writes its
# GDS, and a KLayout step adds the EXTBlock that Magic leaves out.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png

layout: build/gds/forvel_core.gds

build/gds/forvel_core.gds: layout/forvel_core.tcl layout/add_extblock.py
	@mkdir -p build/layout build/gds
	rm -f build/layout/forvel_core.gds $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/forvel_core.tcl > build/layout/magic.log 2>&1
	@test -s build/layout/forvel_core.gds || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON) layout/add_extblock.py build/layout/forvel_core.gds $@

# Plot of the drawn core for the documentation
layout-png: doc/forvel_core_layout.png

doc/forvel_core_layout.png: build/gds/forvel_core.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@
