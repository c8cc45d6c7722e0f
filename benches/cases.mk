# Model parameters of the logic bench, recorded from a tt blocks run
cases: venv
	$(PYTHON) benches/record_case.py tests/cases/model_tt.json
