MODEL_PARAMS := model/tusk_channel_rn_params.svh
MODEL_RUN := build/runs/model

.PHONY: model-params

# typical parameter set of the real-number model, from the model bench at tt and 5.0 V
model-params: token layout
	@mkdir -p $(MODEL_RUN)
	signoff sim -j 1 --samples 0 --out $(MODEL_RUN) --corner tt --at vhs=5.0 signoff/tusk.toml model
	cp $(MODEL_RUN)/spec/model/tt_vhs_5.0/tusk_channel_rn_params.svh $(MODEL_PARAMS)
