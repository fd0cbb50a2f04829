# Known-answer tests of the benches' measurement code

.PHONY: test-measures

test-measures:
	python3 tests/bench_measures.py
