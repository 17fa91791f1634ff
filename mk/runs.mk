# runs kept outside CI, their results are recorded in doc/
RUNS_DIR := build/runs
CROSSING_BENCHES := headroom edge stress width idle pulse walk
SIM := signoff sim -j 2

.PHONY: crossings startup-control shifter-wire

# corner name, process corner borrowed for the models, temperature, vdd, vhs values
# (make crossings CROSSINGS=... runs some of them)
CROSSINGS := fs_cold,fs_hot,-40,1.62,3.0,5.5 sf_cold,sf_hot,-40,1.62,5.5 ff_hot,ff_cold,125,1.62,3.0,5.5 \
    ff_hot_high_vdd,ff_cold,125,1.98,5.5

crossings: deps token
	@mkdir -p $(RUNS_DIR)
	@set -e; for crossing in $(CROSSINGS); do \
	    IFS=, read -r name corner temp vdd vhs <<< "$$crossing"; \
	    for bench in $(CROSSING_BENCHES); do \
	        samples=0; [ "$$name" = ff_hot ] && [ "$$bench" = width ] && samples=30; \
	        echo "== $$name $$bench"; \
	        $(SIM) --schematic --out $(RUNS_DIR)/$$name.$$bench --corner $$corner --at temp=$$temp --at vdd=$$vdd \
	            --at vhs=$$vhs --samples $$samples signoff/tusk.toml $$bench \
	            > $(RUNS_DIR)/$$name.$$bench.log 2>&1 || echo "$$name $$bench: signoff sim exited $$?"; \
	        grep -E '^(row|[a-z]+ [a-z_]+ )' $(RUNS_DIR)/$$name.$$bench.log || echo "$$name $$bench: no figures"; \
	    done; \
	done | tee $(RUNS_DIR)/crossings.log

# startup with both reference currents held at 0: the seeded latches must stay wrong
startup-control: deps token layout
	@mkdir -p $(RUNS_DIR)/control
	sed -e 's/^\(i[ab]ref [ab]ref 0\) .*/\1 0/' -e 's|\.\./cells/|../../../cells/|' \
	    -e 's|^\.include ibias_mirror|.include ../../../benches/ibias_mirror|' benches/startup.sp > $(RUNS_DIR)/control/startup.sp
	sed -e 's|benches/startup.sp|$(RUNS_DIR)/control/startup.sp|' signoff/tusk.toml > $(RUNS_DIR)/control/tusk_control.toml
	$(SIM) --out $(RUNS_DIR)/control/sim $(RUNS_DIR)/control/tusk_control.toml startup | tee $(RUNS_DIR)/control/startup.log

# shifter with 20 fF more of drawn wiring on each latch node, at the rise corner; its deck
# holds the channel's blocks one by one, so its configuration lists them as cells
shifter-wire: deps token
	@mkdir -p $(RUNS_DIR)/shifter
	printf '%s\n' 'include = "signoff/tusk.limits.toml"' '[library]' \
	    'cells = ["tusk_bias", "tusk_steer", "tusk_mirror", "tusk_regen", "tusk_buffer", "tusk_token"]' \
	    'schematic = "cells/{cell}.spice"' '[[cell]]' 'name = "tusk_token"' 'schematic = "build/token/tusk_token.spice"' \
	    '[[bench]]' 'name = "shifter_wire"' 'deck = "benches/shifter_wire.sp"' \
	    'post = "python3 benches/measure.py shifter $$SIGNOFF_DIR"' > $(RUNS_DIR)/shifter/tusk_shifter.toml
	$(SIM) --out $(RUNS_DIR)/shifter/sim --corner sf_hot --at vhs=3.0 \
	    $(RUNS_DIR)/shifter/tusk_shifter.toml shifter_wire | tee $(RUNS_DIR)/shifter/shifter_wire.log

# edge bench of the extracted core over the high-side range, at tt and at both skew corners
EDGE_SWEEP_DIR := $(RUNS_DIR)/edge_sweep
EDGE_SWEEP_VHS := 3.0,3.5,4.0,4.5,5.0,5.5
EDGE_SWEEP_CORNERS := tt,sf_hot,fs_hot

.PHONY: edge-sweep
edge-sweep: deps token layout
	@mkdir -p $(RUNS_DIR)
	set -o pipefail; signoff sim -j 2 --out $(EDGE_SWEEP_DIR) --corner $(EDGE_SWEEP_CORNERS) --at vhs=$(EDGE_SWEEP_VHS) \
	    --samples 0 signoff/tusk.toml edge | tee $(RUNS_DIR)/edge_sweep.log
	$(PYTHON) scripts/plot_edge_sweep.py $(EDGE_SWEEP_DIR) doc/edge_vhs.png

# edge bench of the drawn core with the kit's RC extraction, beside the sign-off's
# capacitance-only extraction at the same corners
EDGE_RC_DIR := $(RUNS_DIR)/edge_rc
EDGE_RC_AT := --corner sf_hot,fs_hot,ss_cold --at vhs=3.0 --samples 0

.PHONY: edge-rc
edge-rc: deps layout
	@mkdir -p $(EDGE_RC_DIR)
	sed -e 's/^\[library\]$$/&\nparasitics = "rc"/' signoff/tusk_channel.toml > $(EDGE_RC_DIR)/tusk_channel_rc.toml
	grep -q '^parasitics = "rc"' $(EDGE_RC_DIR)/tusk_channel_rc.toml
	signoff validate $(EDGE_RC_DIR)/tusk_channel_rc.toml
	set -o pipefail; $(SIM) --out $(EDGE_RC_DIR)/rc $(EDGE_RC_AT) $(EDGE_RC_DIR)/tusk_channel_rc.toml edge | tee $(EDGE_RC_DIR)/rc.log
	set -o pipefail; $(SIM) --out $(EDGE_RC_DIR)/c $(EDGE_RC_AT) signoff/tusk_channel.toml edge | tee $(EDGE_RC_DIR)/c.log

# row-line peak against the width of a pulse on d, extracted core, at the corners of the
# slowest edges; the sweep's bench is added to a copy of the models configuration
PULSE_SWEEP_DIR := $(RUNS_DIR)/pulse_sweep
PULSE_SWEEP_AT := --corner sf_hot,fs_hot,ss_cold --at vhs=3.0 --samples 0

.PHONY: pulse-sweep
pulse-sweep: deps token layout
	@mkdir -p $(PULSE_SWEEP_DIR)
	cp signoff/tusk.toml $(PULSE_SWEEP_DIR)/tusk_pulse.toml
	printf '%s\n' '[[bench]]' 'name = "pulse_sweep"' 'deck = "benches/pulse_sweep.sp"' \
	    'post = "python3 benches/measure.py pulse_sweep $$SIGNOFF_DIR"' >> $(PULSE_SWEEP_DIR)/tusk_pulse.toml
	set -o pipefail; $(SIM) --out $(PULSE_SWEEP_DIR)/sim $(PULSE_SWEEP_AT) $(PULSE_SWEEP_DIR)/tusk_pulse.toml pulse_sweep \
	    | tee $(PULSE_SWEEP_DIR)/sim.log
	set -o pipefail; $(PYTHON) scripts/plot_pulse_sweep.py $(PULSE_SWEEP_DIR)/sim doc/pulse_peak.png | tee $(PULSE_SWEEP_DIR)/plot.log

# edge bench of the extracted core at ff_cold and vhs 5.5 V with its largest step and
# with half of it, the second from an edited copy of the deck and the configuration
EDGE_STEP_DIR := $(RUNS_DIR)/edge_step
EDGE_STEP_AT := --corner ff_cold --at vhs=5.5 --samples 0

.PHONY: edge-step
edge-step: deps layout
	@mkdir -p $(EDGE_STEP_DIR)
	sed -e 's/^tran 0.025n 1100n 0 0.025n$$/tran 0.0125n 1100n 0 0.0125n/' \
	    -e 's|^\.include channel_fixture.sp|.include ../../../benches/channel_fixture.sp|' benches/edge.sp > $(EDGE_STEP_DIR)/edge.sp
	grep -q '^tran 0.0125n 1100n 0 0.0125n$$' $(EDGE_STEP_DIR)/edge.sp
	sed -e 's|benches/edge.sp|$(EDGE_STEP_DIR)/edge.sp|' signoff/tusk_channel.toml > $(EDGE_STEP_DIR)/tusk_channel_half.toml
	grep -q '$(EDGE_STEP_DIR)/edge.sp' $(EDGE_STEP_DIR)/tusk_channel_half.toml
	set -o pipefail; $(SIM) --out $(EDGE_STEP_DIR)/full $(EDGE_STEP_AT) signoff/tusk_channel.toml edge | tee $(EDGE_STEP_DIR)/full.log
	set -o pipefail; $(SIM) --out $(EDGE_STEP_DIR)/half $(EDGE_STEP_AT) $(EDGE_STEP_DIR)/tusk_channel_half.toml edge | tee $(EDGE_STEP_DIR)/half.log
