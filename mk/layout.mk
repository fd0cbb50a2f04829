# Drawn RF core: GDS from the stage netlists, and its picture

KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png merged

# Always redrawn: it takes seconds, and a resized stage or a patched script must never
# meet a stale GDS.
layout:
	@mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/lna_core.py

layout-png: layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/lna_core_png.py

# The whole circuit's rows simulate Magic's netlist of the core with each group of identical
# parallel fingers written as one instance with m, which runs several times faster.
merged: layout
	signoff extract signoff/lna_core.toml lna_core
	python3 tools/merge_fingers.py build/extracted/lna_core.spice build/merged/lna_core.spice
