
.PHONY: logic-bench model-nominal model-test

# LOGIC BENCH
# Builds the model around the logic, runs every case and the Icarus reset test.
logic-bench:
	$(PYTHON) -m analysis.logic_bench

# NOMINAL PARAMETERS
model-nominal:
	$(PYTHON) -m analysis.model nominal

model-test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_model.py
