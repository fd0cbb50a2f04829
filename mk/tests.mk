# Known-answer tests of the benches' measurement code

.PHONY: test-measures test-flow

test-measures:
	python3 tests/bench_measures.py

test-flow:
	python3 tests/flow_tests.py
