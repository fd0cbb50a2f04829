# P1dB and IIP3 at five codes, at tt and ss_cold, outside CI; RUN names what made them
LINEARITY_RUN ?= $(shell git rev-parse --short HEAD 2>/dev/null || echo "a working tree")

.PHONY: linearity

linearity: rtl merged
	@mkdir -p build
	signoff sim $(CONFIG) iip3 --corner tt,ss_cold --at code=0,8,16,24,31 --schematic \
		--out build/linearity > build/linearity.log 2>&1 || { tail -20 build/linearity.log; exit 1; }
	python3 tools/linearity.py --spec build/linearity/spec --run "$(LINEARITY_RUN), iip3 bench on the schematic"
