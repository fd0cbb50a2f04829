# Known-answer tests of the benches' measurement code

.PHONY: test-measures test-plots

test-measures:
	python3 tests/bench_measures.py

# parsing and drawing of the datasheet plots, on made-up run logs
test-plots:
	python3 tests/plots_tests.py
