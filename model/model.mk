# ----------------------------------------------------------------------------
# model.mk  pump model and its sweep
# ----------------------------------------------------------------------------

MODEL_CONFIG ?= signoff/pump.toml
MODEL_SWEEP  := build/model_sweep

.PHONY: model-sweep

# ------------------------------------------------------------------- sweep ---
# Outside CI. The model against load, supply and clock at tt, with the
# whole pump without its logic at a few points, two runs at a time.
model-sweep: build/gds/pump_core.gds
	$(PYTHON) model/model_sweep.py --config $(MODEL_CONFIG) --out $(MODEL_SWEEP) --doc doc \
		--command "make model-sweep MODEL_CONFIG=$(MODEL_CONFIG)"
