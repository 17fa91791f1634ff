TOKEN_DIR := build/token
TOKEN_JSON := $(TOKEN_DIR)/tusk_token.json
TOKEN_GATES := $(TOKEN_DIR)/tusk_token.v
TOKEN_SPICE := $(TOKEN_DIR)/tusk_token.spice
TOKEN_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
TOKEN_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: token
token: $(TOKEN_SPICE)

$(TOKEN_JSON) $(TOKEN_GATES) &: rtl/tusk_token.sv scripts/synth_token.tcl $(TOKEN_LIB)
	@mkdir -p $(TOKEN_DIR)
	TMPDIR=/tmp yosys -q -l $(TOKEN_DIR)/synth.log -c scripts/synth_token.tcl

$(TOKEN_SPICE): $(TOKEN_JSON) scripts/json_to_spice.py $(TOKEN_KIT)
	python3 scripts/json_to_spice.py --kit $(TOKEN_KIT) -o $@ $<

# the logic and flow benches outside signoff, in build/logic and build/flow
.PHONY: logic flow
logic:
	python3 tb/run.py

flow:
	python3 flow/run.py
