# trugate_ctrl rules

COSIM_IMAGE := $(BUILD)/cosim/trugate_ctrl.vvp
SMOKE_DIR := $(BUILD)/cosim/smoke

.PHONY: cosim cosim-smoke logic flow tracking

all: cosim

cosim: $(COSIM_IMAGE)

# compile the RTL for d_cosim
$(COSIM_IMAGE): rtl/trugate_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Run the smoke deck on a copy of the wrapper whose $ROOT is resolved,
# because ngspice does not expand it in the d_cosim arguments.
cosim-smoke: $(COSIM_IMAGE)
	@mkdir -p $(SMOKE_DIR)/spice $(SMOKE_DIR)/tb
	sed 's|\$$ROOT|$(CURDIR)|g' spice/trugate_ctrl_cosim.spice > $(SMOKE_DIR)/spice/trugate_ctrl_cosim.spice
	cp tb/cosim_smoke.sp $(SMOKE_DIR)/tb/
	cd $(SMOKE_DIR)/tb && set -o pipefail && ngspice -b cosim_smoke.sp | grep -E '^(code|cal_done_us|rep_en_us|rep_off_us|ch0_on_us|bbm_ns) ='

logic:
	python3 tb/logic.py

flow:
	python3 flow/run_flow.py

# Channel 0 tracking from the code calibrated at the other end of the temperature range, at both slow
# corners. Each run simulates about 4.6 ms (an estimated 1 to 2 CPU-hours), so CI leaves it out.
tracking: all layout
	signoff sim signoff/trugate_mux.toml tracking --corner ss_hot,ss_cold
