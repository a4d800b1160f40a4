# Logic targets: cal_ctrl benches, d_cosim builds and the OpenROAD flow.
# Paths count from the project root.

LOGIC_SAVED_GOAL := $(.DEFAULT_GOAL)

LOGIC_BUILD := build/logic
LOGIC_FLOW := build/flow
LOGIC_COSIM := build/cosim
LOGIC_NUM_CORES ?= 2
LOGIC_IVERILOG := iverilog -g2012

.PHONY: logic logic-figures logic-gate-figures flow flow-figures cosim cosim-figures

logic: $(LOGIC_BUILD)/tb_cal_ctrl.vvp $(LOGIC_BUILD)/tb_cal_ctrl_reset.vvp cosim

# benches

$(LOGIC_BUILD)/tb_cal_ctrl.vvp: rtl/tb_cal_ctrl.sv rtl/cal_ctrl.sv
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -o $@ $^

$(LOGIC_BUILD)/tb_cal_ctrl_reset.vvp: rtl/tb_cal_ctrl_reset.sv rtl/cal_ctrl.sv
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -o $@ $^

# Each bench log keeps the detail, and only the figure line is printed. A
# bench that crashes or prints no figure stops make.
define logic_figure
	vvp -n $(1) > $(2) 2>&1 || { cat $(2) >&2; echo "$(1) did not run to the end" >&2; exit 1; }; \
	grep -E '^$(3) = [0-9]+$$' $(2) || { cat $(2) >&2; echo "$(1) printed no $(3)" >&2; exit 1; }
endef

# The tone-phase sweeps print the range of release delays at both ends of
# the aux lag, four lines in all, and two listed counts that do not fail:
# trims that missed the nearest step by the search's own rounding, and
# releases after the detectors' first window.
define logic_delays
	grep -E '^release_delay_lag[0-9]+_(min|max)_us = [0-9.]+$$' $(1) | grep -c . | grep -qx 4 \
	    || { cat $(1) >&2; echo "$(1) has no release delay range" >&2; exit 1; }; \
	grep -E '^release_delay_' $(1); \
	grep -E '^(coarse_rounding_misses|late_releases) = [0-9]+$$' $(1) | grep -c . | grep -qx 2 \
	    || { cat $(1) >&2; echo "$(1) printed no coarse_rounding_misses or late_releases" >&2; exit 1; }; \
	grep -E '^(coarse_rounding_misses|late_releases) = ' $(1)
endef

logic-figures: $(LOGIC_BUILD)/tb_cal_ctrl.vvp $(LOGIC_BUILD)/tb_cal_ctrl_reset.vvp
	@$(call logic_figure,$(LOGIC_BUILD)/tb_cal_ctrl.vvp,$(LOGIC_BUILD)/tb_cal_ctrl.log,failures)
	@$(call logic_delays,$(LOGIC_BUILD)/tb_cal_ctrl.log)
	@$(call logic_figure,$(LOGIC_BUILD)/tb_cal_ctrl_reset.vvp,$(LOGIC_BUILD)/tb_cal_ctrl_reset.log,unknown_outputs)

# d_cosim

cosim: build/cal_ctrl.vvp build/counter.vvp

build/cal_ctrl.vvp: rtl/cal_ctrl.sv
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -o $@ $<

build/counter.vvp: rtl/counter.sv
	@mkdir -p $(@D)
	$(LOGIC_IVERILOG) -o $@ $<

# The decks are run from copies in which $ROOT and $PDK_ROOT are spelt out
# and the cosim include is pasted in, as a deck runner would.
$(LOGIC_COSIM)/%.sp: benches/%.sp benches/cal_ctrl_cosim.inc
	@mkdir -p $(@D)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	sed -e '/^\.include .*cal_ctrl_cosim\.inc/{r benches/cal_ctrl_cosim.inc' -e 'd}' $< \
	    | sed -e 's|$$ROOT|$(CURDIR)|g' -e 's|$$PDK_ROOT|$(PDK_ROOT)|g' > $@
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(@D)/.spiceinit

cosim-figures: cosim $(LOGIC_COSIM)/cosim_counter.sp $(LOGIC_COSIM)/cosim_cal_ctrl.sp
	@cd $(LOGIC_COSIM) && PDK=ihp-sg13g2 ngspice -b cosim_counter.sp > cosim_counter.log 2>&1 \
	    || { cat cosim_counter.log >&2; exit 1; }
	@grep -qx 'count_at_6p9us = 5' $(LOGIC_COSIM)/cosim_counter.log \
	    && grep -qx 'count_at_13p9us = 12' $(LOGIC_COSIM)/cosim_counter.log \
	    && grep -qx 'wrap_at_17us = 1' $(LOGIC_COSIM)/cosim_counter.log \
	    || { cat $(LOGIC_COSIM)/cosim_counter.log >&2; echo "counter does not count in ngspice" >&2; exit 1; }
	@grep -E '^(count_at|wrap_at)' $(LOGIC_COSIM)/cosim_counter.log
	@cd $(LOGIC_COSIM) && PDK=ihp-sg13g2 ngspice -b cosim_cal_ctrl.sp > cosim_cal_ctrl.log 2>&1 \
	    || { cat cosim_cal_ctrl.log >&2; exit 1; }
	@grep -E '^((ready|release|acquire)_us = [0-9.]+|code = [0-9]+|trim = [0-9]+)$$' $(LOGIC_COSIM)/cosim_cal_ctrl.log \
	    | grep -c . | grep -qx 5 \
	    || { cat $(LOGIC_COSIM)/cosim_cal_ctrl.log >&2; echo "cal_ctrl deck printed no ready, release or acquire time" >&2; exit 1; }
	@grep -E '^((ready|release|acquire)_us|code|trim) = ' $(LOGIC_COSIM)/cosim_cal_ctrl.log

# OpenROAD flow

$(LOGIC_FLOW)/flow.done: rtl/cal_ctrl.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl) flow/run.sh
	@rm -rf $(LOGIC_FLOW)
	@mkdir -p $(LOGIC_FLOW)
	@NUM_CORES=$(LOGIC_NUM_CORES) flow/run.sh > $(LOGIC_FLOW)/run.log 2>&1 \
	    || { tail -40 $(LOGIC_FLOW)/run.log >&2; echo "flow failed, see $(LOGIC_FLOW)/run.log" >&2; exit 1; }
	@touch $@

flow: $(LOGIC_FLOW)/flow.done

flow-figures: $(LOGIC_FLOW)/flow.done
	@python3 flow/figures.py $(LOGIC_FLOW)

# Both benches again on the routed netlist, with zero-delay cell models that
# yosys writes from the kit's typical Liberty.
LOGIC_ROUTED := $(LOGIC_FLOW)/results/ihp-sg13g2/cal_ctrl/base/6_final.v
LOGIC_TYP_LIB = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib

$(LOGIC_BUILD)/sg13g2_cells.v:
	@mkdir -p $(@D)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }
	yosys -q -p "read_liberty -ignore_miss_func $(LOGIC_TYP_LIB); write_verilog -noattr $@"

$(LOGIC_BUILD)/gate_%.vvp: rtl/%.sv $(LOGIC_FLOW)/flow.done $(LOGIC_BUILD)/sg13g2_cells.v
	$(LOGIC_IVERILOG) -o $@ $< $(LOGIC_ROUTED) $(LOGIC_BUILD)/sg13g2_cells.v

logic-gate-figures: $(LOGIC_BUILD)/gate_tb_cal_ctrl.vvp $(LOGIC_BUILD)/gate_tb_cal_ctrl_reset.vvp
	@$(call logic_figure,$(LOGIC_BUILD)/gate_tb_cal_ctrl.vvp,$(LOGIC_BUILD)/gate_tb_cal_ctrl.log,failures)
	@$(call logic_delays,$(LOGIC_BUILD)/gate_tb_cal_ctrl.log)
	@$(call logic_figure,$(LOGIC_BUILD)/gate_tb_cal_ctrl_reset.vvp,$(LOGIC_BUILD)/gate_tb_cal_ctrl_reset.log,unknown_outputs)

.DEFAULT_GOAL := $(LOGIC_SAVED_GOAL)
