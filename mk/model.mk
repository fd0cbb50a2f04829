# Real-number model against the transistors at one corner, and the tt parameter file of the logic bench

.PHONY: model model-params

model: merged
	signoff sim $(CONFIG) model --corner $(CORNER)

# tests/cases/model_params_tt.txt is generated: the model bench's parameter file at tt, copied
model-params: merged
	signoff sim $(CONFIG) model --corner tt
	cp build/signoff/semper_gain.sim.model/spec/model/tt/model_params.txt tests/cases/model_params_tt.txt
