# Corner and crossing sweeps, outside CI; each writes its table under doc/

.PHONY: corners crossings test-sweep

corners: rtl merged
	python3 tools/sweep.py corners

crossings: rtl merged
	python3 tools/sweep.py crossings

test-sweep:
	python3 tests/sweep_tests.py
