MODEL_CORNERS := tt ss_cold ff_cold sf_hot fs_hot
MODEL_RUN := build/runs/model
MODEL_VHS := 5.0

.PHONY: model-params $(MODEL_CORNERS:%=model-params-%)

# one parameter set of the real-number model a corner, from the model bench at that corner and vhs 5.0 V
# (each set covers the whole vhs grid). The bench writes its fresh set before it judges the committed one,
# so its verdict is not needed here; the copy fails where the bench wrote no set.
model-params: $(MODEL_CORNERS:%=model-params-%)

$(MODEL_CORNERS:%=model-params-%): model-params-%: token layout
	@mkdir -p $(MODEL_RUN)/$*
	-signoff sim -j 1 --samples 0 --out $(MODEL_RUN)/$* --corner $* --at vhs=$(MODEL_VHS) signoff/tusk.toml model
	cp $(MODEL_RUN)/$*/spec/model/$*_vhs_$(MODEL_VHS)/tusk_channel_rn_params_$*.svh model/
