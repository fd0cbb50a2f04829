# Known-answer tests of the benches' measurement code

.PHONY: test-measures test-flow test-model test-plots test-merge test-linearity test-datasheet-tables

test-measures:
	python3 tests/bench_measures.py

test-flow:
	python3 tests/flow_tests.py

# model bench's own measurement code
test-model:
	python3 tests/model_bench_tests.py

# parsing and drawing of the datasheet plots, on made-up run logs
test-plots:
	python3 tests/plots_tests.py

# merging of the extracted core's parallel fingers, with one ngspice check of m
test-merge:
	python3 tests/merge_fingers_tests.py

# the linearity table's reading of iip3 runs, on logs written by the test
test-linearity:
	python3 tests/linearity_tests.py

# the datasheet's tables from a signoff run's values and logs, on a spec folder written by the test
test-datasheet-tables:
	python3 tests/datasheet_tables_tests.py
