# REAL-NUMBER MODEL RECORDS
# Outside CI. Each reads the model parameters that the model bench left in
# MODEL_RUNS/CORNER and writes into build/model.
MODEL_RUNS   ?= $(BUILD)/signoff/spire_mix/spec/model
MODEL_VALUES ?= $(BUILD)/signoff/spire_mix/spec/values.csv
MODEL_OUT    := $(BUILD)/model

.PHONY: model-compression model-trim model-histogram

model-compression:
	$(PYTHON) model/model_records.py compression --runs $(MODEL_RUNS) --out $(MODEL_OUT)

model-trim:
	$(PYTHON) model/model_records.py trim --runs $(MODEL_RUNS) --out $(MODEL_OUT)

model-histogram:
	$(PYTHON) model/model_records.py histogram --runs $(MODEL_RUNS) --values $(MODEL_VALUES) --out $(MODEL_OUT)
