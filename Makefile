PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
BENCHES := conversion conversion_b vref_memory bin_a bin_b ramp_linearity noise tac_loop
BLOCK_BENCHES := bias_op tac_ramp ramp_source_op sampler_hold comparator ctrl_cosim

.PHONY: all netlists rtl conversion conversion_b_mismatch test test-python test-rtl signoff $(BENCHES:%=bench-%) \
	$(BLOCK_BENCHES:%=bench-%)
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

# one conversion of three hits at typical: each hit on a line, then the rows
CONVERSION_RUN := build/signoff/bustac.sim.conversion/spec/conversion/tt
conversion: all
	@signoff sim signoff/bustac.toml conversion --corner tt > build/conversion.log 2>&1; status=$$?; \
	grep -v ' = ' $(CONVERSION_RUN)/post.log; grep -v '^conversion tt:' build/conversion.log; exit $$status

# conversion_b over 10 mismatch samples at typical, recorded with its failures; not part of CI
MISMATCH_RUNS := build/signoff/bustac.sim.conversion_b/spec/conversion_b
conversion_b_mismatch: all
	-signoff sim signoff/bustac.toml conversion_b --corner tt --samples 10
	python3 -m bustac.mismatch $(MISMATCH_RUNS) doc/conversion_b_mismatch.rst

# one testbench at typical, without mismatch
$(BENCHES:%=bench-%): bench-%: all
	signoff sim signoff/bustac.toml $* --corner tt --samples 0

$(BLOCK_BENCHES:%=bench-%): bench-%: all
	signoff sim benches/blocks.toml $* --corner tt

test-python:
	python3 -m pytest -q tests

test-rtl: build/rtl/bustac_ctrl_tb.vvp
	vvp -n $<

signoff: all
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit 1; done

test: test-python test-rtl signoff
