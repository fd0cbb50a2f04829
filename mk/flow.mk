# Sequencer through the kit's OpenROAD flow, judged at the slow and fast corners

.PHONY: flow

flow:
	python3 flow/run_flow.py
