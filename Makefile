# guelder-sar build and test

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
TCLSH ?= tclsh
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := build/xschem_home
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(SCHEMATICS))
RTL := rtl/sar_ctrl.sv
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all views netlists rtl synth stimulus convert function_mismatch crossed test unit signoff pending clean flow plots

all: views convert

views: netlists rtl synth stimulus layout

netlists: $(NETLISTS)

# xschem needs its own HOME folder, and undo in memory when several start at once
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@

rtl: build/rtl/sar_ctrl_cosim.vvp

build/rtl/sar_ctrl_cosim.vvp: $(RTL) rtl/cosim/sar_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/cosim/sar_ctrl_cosim.sv $(RTL)

synth: build/synth/sar_ctrl_gates.spice

build/synth/sar_ctrl.json: $(RTL) scripts/synth.tcl flow/clock_cells.v
	@mkdir -p build/synth
	SYNTH_OUT=build/synth TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c scripts/synth.tcl

build/synth/sar_ctrl_gates.spice: build/synth/sar_ctrl.json scripts/gates2spice.tcl
	$(TCLSH) scripts/gates2spice.tcl $< $(HD_SPICE) $@

stimulus: build/benches/ripple_sequence.txt

build/benches/ripple_sequence.txt: scripts/ripple_stimulus.tcl
	$(TCLSH) scripts/ripple_stimulus.tcl build/benches

# typical whole-ADC conversion, printing its codes
convert: views
	signoff sim signoff/sar.toml adc --corner tt --out build/convert
	@echo "index input_volts code:"
	@grep '^conversion' build/convert/spec/adc/tt/run.log

# the whole ADC with four fixed-seed mismatch samples at tt, outside CI
MISMATCH_WORKERS ?= 4
function_mismatch: views
	rm -rf build/function_mismatch
	signoff sim -j $(MISMATCH_WORKERS) signoff/sar.toml adc --corner tt --samples 4 --out build/function_mismatch

# each block's shortest bench at the crossed corners, outside CI
CROSSED_CORNERS ?= ff_hot_lowv,ss_cold_rc_low,ff_hot_rc_high,sf,fs,ss_hot_lowv_rc_high
CROSSED_BENCHES ?= stability,trimdac,noise,comparator,trim,ripple,adc
CROSSED_WORKERS ?= 8
crossed: views
	$(TCLSH) scripts/crossed.tcl signoff/crossed/crossed.toml build/crossed $(CROSSED_WORKERS) \
	  doc/crossed_corners.md $(CROSSED_CORNERS) $(CROSSED_BENCHES)

unit:
	$(TCLSH) tests/all.tcl

# the configurations run side by side, each into its own log
signoff: views
	@mkdir -p build/logs; pids=""; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/signoff_$$name.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; cat build/logs/signoff_$$(basename $$config .toml).log; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: views unit
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build

# each bench of CONVERGE_BENCHES with its own settings and with half its step
# cap and tighter tolerances, at tt without mismatch, CONVERGE_WORKERS runs at
# a time (the tighter adc run, the longest, took 7,174 s on a busy machine)
CONVERGE_BENCHES ?= adc ripple trim comparator
CONVERGE_WORKERS ?= 8
.PHONY: converge
converge: views
	$(TCLSH) scripts/converge.tcl build/converge tt $(CONVERGE_WORKERS) $(CONVERGE_BENCHES)

# drawn reference core: Magic writes build/layout/refbuf.gds, and a picture
# of it for the documentation
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
.PHONY: layout layout_picture
layout:
	@mkdir -p build/layout
	rm -f build/layout/refbuf.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/refbuf.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/refbuf.gds || { tail build/layout/magic.log; exit 1; }

layout_picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/refbuf.gds doc/refbuf_layout.png

# the controller through the stock OpenROAD flow by hand; this renews the
# routed wire loads that the whole-ADC benches include
flow:
	$(TCLSH) scripts/flow.tcl

# datasheet curves from the run folders of the last make test
PLOTS_FROM ?= build/signoff/sar/spec
plots:
	$(TCLSH) scripts/plots.tcl $(PLOTS_FROM) doc/curves
