# Long records of the behavioural model

MODEL_JOBS ?= 4
TRIM_RUN_LABEL ?= sign-off run
MODEL_RECORDS := $(PYTHON) model/records.py --jobs $(MODEL_JOBS)

.PHONY: model-spectrum model-linearity model-trim-yield model-trim-spread

model-spectrum:
	$(MODEL_RECORDS) spectrum

model-linearity:
	$(MODEL_RECORDS) linearity

model-trim-yield:
	$(MODEL_RECORDS) trim-yield

# Rewrite model/trim_spread.csv from a checkout that holds a finished sign-off run
model-trim-spread:
	@test -n "$(TRIM_RUN)" || { echo "model-trim-spread: set TRIM_RUN to the checkout of the run"; exit 1; }
	$(PYTHON) model/trim_spread.py $(TRIM_RUN) --label "$(TRIM_RUN_LABEL)"
