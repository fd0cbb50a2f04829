# Logic bench and reset test around the sequencer and the model

.PHONY: logic test-logic

logic:
	bash tools/logic_bench.sh

test-logic:
	bash tests/logic_bench_tests.sh
