# SEMPER-GAIN: benches, logic and sign-off
CONFIG  := signoff/semper_gain.toml
BENCHES := sparam codes noise wake wake_tone wake_ramp trim trim_one_supply powerdown dac_loop iip3 kick split compression bias_check bias_split cascode_op branch_ratio sequencer_cosim model model_wake logic flow package_sparam package_kick package_supply
CORNERS := tt ss_hot ss_cold ff_hot ff_cold
BENCH   ?=
CORNER  ?= tt
SPEC    ?= build/signoff/semper_gain/spec

.PHONY: all codes sim plots datasheet-tables signoff test test-make pending clean

all: rtl

include mk/rtl.mk
include mk/tests.mk
include mk/sweep.mk
include mk/layout.mk
include mk/logic.mk
include mk/flow.mk
include mk/model.mk
include mk/linearity.mk

# whole LNA at typical over codes 0 to 31
codes: merged
	@mkdir -p build
	signoff sim $(CONFIG) codes --corner tt > build/codes.log 2>&1 || { cat build/codes.log; exit 1; }
	@printf '%-5s %-9s %-12s %s\n' code vctrl_V s21_2g3_dB s11_worst_dB
	@awk '/^code [0-9]+ vctrl/ {printf "%-5s %-9.4f %-12.3f %.3f\n", $$2, $$4, $$6, $$8}' \
		build/signoff/semper_gain.sim.codes/spec/codes/tt/run.log | tee build/codes.table
	@test "$$(wc -l < build/codes.table)" -eq 32 || { echo "codes: expected 32 codes in the table"; exit 1; }
	@grep -E '^(range_db|least_step_db|s11_max_db|gain_min_code) =' build/signoff/semper_gain.sim.codes/spec/codes/tt/run.log

# one bench at one corner; the names are checked before the layouts are drawn and extracted
sim:
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "unknown bench '$(BENCH)'; benches: $(BENCHES)"; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; corners: $(CORNERS)"; exit 2;; esac
	@$(MAKE) --no-print-directory rtl merged
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# datasheet plots under doc/ from a signoff run's logs; SPEC names another output folder,
# RUN what made it
plots:
	python3 tools/plots.py --spec $(SPEC) $(if $(RUN),--run "$(RUN)")

# the datasheet's tables at every corner (doc/tables/) from a signoff run; RUN names what made it
datasheet-tables:
	python3 tools/datasheet_tables.py --spec $(SPEC) --run "$(RUN)"

# Every configuration runs, side by side, and any one failing fails the target. Each run has
# a temporary folder of its own, for the same reason as each KLayout run in mk/layout.mk.
signoff: rtl merged
	@mkdir -p build/logs; status=0; pids=""; \
	for config in signoff/lna_core.toml signoff/lna_dac.toml signoff/lna_bias.toml $(CONFIG); do \
		name=$$(basename $$config .toml); mkdir -p build/tmp/$$name; \
		TMPDIR=$(CURDIR)/build/tmp/$$name signoff run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in signoff/lna_core.toml signoff/lna_dac.toml signoff/lna_bias.toml $(CONFIG); do \
		cat build/logs/$$(basename $$config .toml).log; done; exit $$status

pending:
	@cat signoff/pending

test: rtl test-rtl test-measures test-merge test-sweep test-logic test-flow test-model test-plots test-linearity test-datasheet-tables test-make signoff

test-make:
	@$(MAKE) --no-print-directory sim BENCH=nobench 2>&1 | grep -q "unknown bench 'nobench'" \
		&& echo "make sim refuses an unknown bench" || { echo "make sim did not refuse an unknown bench"; exit 1; }
	@$(MAKE) --no-print-directory sim BENCH=codes CORNER=nokit_corner 2>&1 | grep -q "unknown corner 'nokit_corner'" \
		&& echo "make sim refuses an unknown corner" || { echo "make sim did not refuse an unknown corner"; exit 1; }

clean:
	rm -rf build
