PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
BENCHES := conversion conversion_b bin_a bin_b ramp_linearity noise tac_loop
BLOCK_BENCHES := bias_op tac_ramp ramp_source_op sampler_hold comparator ctrl_cosim

.PHONY: all netlists rtl conversion test test-python test-rtl signoff $(BENCHES:%=bench-%) \
	$(BLOCK_BENCHES:%=bench-%) crossed comparator-offset
all: netlists rtl

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	  -o $(abspath $(@D)) -N $(notdir $@) $(notdir $<)
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# ivlng loads the libvvp of the installed Icarus, so the logic is compiled by that same Icarus
rtl: build/rtl/bustac_ctrl.vvp

build/rtl/bustac_ctrl.vvp: rtl/bustac_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

build/rtl/bustac_ctrl_tb.vvp: rtl/bustac_ctrl.sv tests/rtl/bustac_ctrl_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# one conversion of three hits at typical
conversion: all
	signoff sim signoff/bustac.toml conversion --corner tt

# one testbench at typical, without mismatch
$(BENCHES:%=bench-%): bench-%: all
	signoff sim signoff/bustac.toml $* --corner tt --samples 0

$(BLOCK_BENCHES:%=bench-%): bench-%: all
	signoff sim benches/blocks.toml $* --corner tt

# the shortest bench of each block at corners that cross process, supply and temperature
CROSSED_CORNERS := ss_high_cold ff_low_hot tt_res_wcs_cap_bcs tt_res_bcs_cap_wcs
CROSSED_BENCHES := bias_op comparator tac_ramp ramp_source_op sampler_hold
crossed: netlists
	@mkdir -p build/crossed
	@status=0; for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  echo "== $$bench $$corner"; \
	  signoff sim benches/crossed.toml $$bench --corner $$corner > build/crossed/$$bench.$$corner.log 2>&1 \
	    || status=1; \
	  cat build/crossed/$$bench.$$corner.log; \
	done; done; exit $$status

# comparator offset over 30 mismatch samples at typical, recorded in doc/
comparator-offset: netlists
	@mkdir -p build/offset
	signoff sim -j 2 benches/blocks.toml comparator_offset --corner tt --samples 30 > build/offset/run.log 2>&1
	python3 benches/offset_report.py build/offset/run.log doc/comparator_offset.rst

test-python:
	python3 -m pytest -q tests

test-rtl: build/rtl/bustac_ctrl_tb.vvp
	vvp -n $<

signoff: all
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit 1; done

test: test-python test-rtl signoff
