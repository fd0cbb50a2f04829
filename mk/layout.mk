# Drawn blocks: the RF core, the bias generator and the DAC, GDS and LEF by their scripts, and pictures

KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png merged

# Each KLayout run gets a temporary folder of its own: the kit's PCell library writes each
# module's preprocessed copy to the temporary folder and deletes it after loading, so two runs
# that start together (a fault's build beside another) can delete each other's copy.
KLAYOUT_RUN = tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_TECH) $(2) klayout -zz -r $(1); \
	status=$$?; rm -rf $$tmp; exit $$status

# Always redrawn: it takes seconds, and a resized stage or a patched script must never
# meet a stale GDS.
layout:
	@mkdir -p build/layout
	$(call KLAYOUT_RUN,layout/lna_core.py)
	$(call KLAYOUT_RUN,layout/lna_bias.py)
	$(call KLAYOUT_RUN,layout/lna_dac.py)

layout-png: layout
	$(call KLAYOUT_RUN,layout/picture.py,LNA_BLOCK=lna_core)
	$(call KLAYOUT_RUN,layout/picture.py,LNA_BLOCK=lna_bias LNA_PNG_WIDTH=1200)
	$(call KLAYOUT_RUN,layout/picture.py,LNA_BLOCK=lna_dac LNA_PNG_WIDTH=1200)

# The whole circuit's rows simulate Magic's netlists of the drawn blocks with each group of
# identical parallel fingers written as one instance with m, which runs several times faster.
# The kit scales each instance's mismatch by 1/sqrt(m w l), so a merged group keeps the
# spread of its fingers.
merged: layout
	signoff extract signoff/lna_core.toml lna_core
	python3 tools/merge_fingers.py build/extracted/lna_core.spice build/merged/lna_core.spice
	signoff extract signoff/lna_bias.toml lna_bias
	python3 tools/merge_fingers.py build/extracted/lna_bias.spice build/merged/lna_bias.spice
	signoff extract signoff/lna_dac.toml lna_dac
	python3 tools/merge_fingers.py build/extracted/lna_dac.spice build/merged/lna_dac.spice
