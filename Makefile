PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
BENCHES := conversion conversion_b vref_memory bin_a bin_b ramp_linearity noise tac_loop
BLOCK_BENCHES := bias_op tac_ramp ramp_source_op sampler_hold comparator ramp_gate ctrl_cosim

.PHONY: all netlists core layout picture rtl conversion conversion_b_mismatch test test-python test-rtl signoff \
	results readme datasheet $(BENCHES:%=bench-%) $(BLOCK_BENCHES:%=bench-%) crossed comparator-offset hold-step flow
all: netlists core layout rtl

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	  -o $(abspath $(@D)) -N $(notdir $@) $(notdir $<)
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# core schematic: the four leaves as subcircuits, then the level that joins them
CORE_LEAVES := ramp_source tac sampler track
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

core: build/core/core.spice build/core/bias_fixture.spice build/core/bustac_block.spice \
	build/core/bustac_block_leaves.spice

build/core/core.spice: $(CORE_LEAVES:%=build/xschem/%.spice) spice/core.spice
	@mkdir -p $(@D)
	{ echo "* core"; for leaf in $(CORE_LEAVES); do \
	  sed -n -e 's/^\*\*\.subckt /.subckt /p' -e 's/^\*\*\.ends/.ends/p' \
	    -e '/^[^*.]/p' build/xschem/$$leaf.spice; done; \
	  sed -e '1d' spice/core.spice; } > $@

# the bias tree's schematic under its own name, as the fixture of the core's own testbench
build/core/bias_fixture.spice: build/xschem/bias.spice
	@mkdir -p $(@D)
	sed -n -e 's/^\*\*\.subckt bias /.subckt bias_fixture /p' -e 's/^\*\*\.ends/.ends/p' \
	  -e '/^[^*.]/p' $< > $@

# bustac without its ramp gate and with ramp_on as a pin, for the testbenches of the core and bias that
# drive the ramp themselves; the ramp gate adds as many transistors as the core has
BLOCK_PORTS := .subckt bustac_block vdd vss iref range_q ramp_on rst smp rd clk_cmp cmp_out
build/core/bustac_block.spice: spice/bustac.spice
	@mkdir -p $(@D)
	sed -e '1s|.*|* bustac without its ramp gate, written from spice/bustac.spice by the Makefile|' -e 's/^\.subckt bustac .*/$(BLOCK_PORTS)/' -e '/^xgate /d' -e 's/^\.ends bustac$$/.ends bustac_block/' $< > $@
	@grep -q '^xcore .* ramp_on ' $@ && grep -q '^\.ends bustac_block$$' $@ && ! grep -q '^xgate' $@ \
	  || { echo "build/core/bustac_block.spice: spice/bustac.spice no longer has the expected lines"; exit 1; }

# the same with the core built from its schematic leaves, for probes of the core's devices
build/core/bustac_block_leaves.spice: build/core/bustac_block.spice spice/core.spice
	{ sed -e 's/bustac_block/bustac_block_leaves/' -e 's/ core$$/ core_leaves/' $<; \
	  sed -e 's/^\.subckt core /.subckt core_leaves /' -e 's/^\.ends core/.ends core_leaves/' spice/core.spice; } > $@

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/core.log 2>&1 < /dev/null
	@grep -q "^core bbox" build/layout/core.log || { cat build/layout/core.log; exit 1; }

picture: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# ivlng loads the libvvp of the installed Icarus, so the logic is compiled by that same Icarus
rtl: build/rtl/bustac_ctrl.vvp

build/rtl/bustac_ctrl.vvp: rtl/bustac_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

build/rtl/bustac_ctrl_tb.vvp: rtl/bustac_ctrl.sv model/bustac_model.sv tests/rtl/bustac_ctrl_tb.sv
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
	python3 -m bustac.mismatch $(MISMATCH_RUNS) doc/conversion_b_mismatch.rst \
	  --run "make conversion_b_mismatch at commit $$(git describe --always --dirty) on $$(date -u +%Y-%m-%d)"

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

# hold step of the 16 held ramps at typical, recorded in doc/
HOLD_STEP_RUN := build/signoff/bustac.sim.ramp_linearity/spec/ramp_linearity/tt
hold-step: all
	signoff sim signoff/bustac.toml ramp_linearity --corner tt
	python3 benches/hold_step_report.py $(HOLD_STEP_RUN)/post.log doc/hold_step.rst \
	  "make hold-step at commit $$(git describe --always --dirty) on $$(date -u +%Y-%m-%d)"

# the control logic through the stock OpenROAD flow, into build/flow
flow:
	tclsh flow/run.tcl

test-python:
	python3 -m pytest -q tests

# the testbench prints its figures and exits 0 either way, so the figures decide
test-rtl: build/rtl/bustac_ctrl_tb.vvp
	vvp -n $< | tee build/rtl/bustac_ctrl_tb.log
	@grep -q '^failures = 0$$' build/rtl/bustac_ctrl_tb.log && grep -q '^reset_unknowns = 0$$' build/rtl/bustac_ctrl_tb.log

signoff: all
	@status=0; for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || status=1; done; exit $$status

test: test-python test-rtl signoff

# results table of the README, from the values.csv of a named signoff run
RESULTS_RUN ?= build/signoff
RESULTS_CONFIGS := signoff/bustac.toml signoff/core.toml

RESULTS_SPEC := $(RESULTS_RUN)/bustac/spec
DATASHEET_CORNERS := tt ss_cold ff_hot

results:
	@test -n "$$RUN_LABEL" || { echo "name the run: make results RUN_LABEL='...'"; exit 1; }
	@mkdir -p doc/results
	for config in $(RESULTS_CONFIGS); do name=$$(basename $$config .toml); \
	  cp $(RESULTS_RUN)/$$name/spec/values.csv doc/results/$$name.values.csv || exit 1; done
	for corner in $(DATASHEET_CORNERS); do mkdir -p doc/results/model/$$corner; \
	  cp $(RESULTS_SPEC)/model/$$corner/histogram_a.txt $(RESULTS_SPEC)/model/$$corner/histogram_b.txt \
	    $(RESULTS_SPEC)/model/$$corner/model_parameters.txt doc/results/model/$$corner/ || exit 1; \
	  cp $(RESULTS_SPEC)/noise/$$corner/run.log doc/results/noise_$$corner.log || exit 1; done
	cp $(RESULTS_SPEC)/conversion/tt/post.log doc/results/conversion_tt.log
	cp $(RESULTS_SPEC)/conversion_b/tt/post.log doc/results/conversion_b_tt.log
	printf "%s\n" "$$RUN_LABEL" > doc/results/run.txt
	$(MAKE) readme datasheet

# the datasheet's characteristics table and plots, from the run copied into doc/results
datasheet:
	python3 -m bustac.datasheet --data doc/results --config $(RESULTS_CONFIGS) --out doc/datasheet

readme:
	python3 -m bustac.results --values $(RESULTS_CONFIGS:signoff/%.toml=doc/results/%.values.csv) \
	  --config $(RESULTS_CONFIGS) --label doc/results/run.txt
