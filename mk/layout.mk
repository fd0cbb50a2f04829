# Drawn RF core: GDS from the stage netlists, and its picture

KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png

# Always redrawn: it takes seconds, and a resized stage or a patched script must never
# meet a stale GDS.
layout:
	@mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/lna_core.py

layout-png: layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/lna_core_png.py
