# giasdc datasheet: the curves of docs/datasheet.md and the table's filling, outside CI.
# Included by the project's Makefile.
#   make datasheet        the bench benches/curves.sp (signoff/datasheet/giasdc_curves.toml:
#                         giasdc_ota extracted, the other leaves schematic) at tt, ss and ff,
#                         each at 0, 27 and 85 C, two simulations at a time; then
#                         tools/datasheet_plots.py draws docs/img/curves_*.png from the run
#                         folders and writes their figures into docs/datasheet.md (between its
#                         datasheet_plots.py marker lines). Each corner leaves
#                         build/datasheet/curves.CORNER/ (signoff's folder), .log (its output)
#                         and .run (command, commit, exit status, times). The target fails when
#                         a run fails or gave no curves. About 1 minute on two cores (25 to 30 s
#                         a corner) after `make netlist extracted flow-spice`, which it runs first.
#   make datasheet-table  fills the table of rows in docs/datasheet.md (between its
#                         results_table.py marker lines) from a whole sign-off run's values.csv:
#                           make datasheet-table RUN="signoff run ... on commit ..." \
#                             [VALUES=build/signoff/giasdc/spec/values.csv]
DS_CONFIG  := signoff/datasheet/giasdc_curves.toml
DS_CORNERS := tt ss ff
DS_TEMPS   := 0,27,85
DS_DIR     := build/datasheet
DS_RUNS    := $(DS_CORNERS:%=$(DS_DIR)/curves.%.run)
VALUES     ?= build/signoff/giasdc/spec/values.csv
PYTHON     ?= python3

.PHONY: datasheet datasheet-runs datasheet-plots datasheet-table

datasheet: netlist extracted flow-spice
	rm -rf $(DS_DIR)
	$(MAKE) --no-print-directory -j 2 datasheet-runs
	$(MAKE) --no-print-directory datasheet-plots

datasheet-runs: $(DS_RUNS)

datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py --out docs/img --fill docs/datasheet.md $(DS_RUNS:.run=)

# one simulation at a time inside each signoff sim (-j 1); make -j 2 runs two corners
$(DS_DIR)/curves.%.run:
	@mkdir -p $(DS_DIR)
	@cmd="signoff sim $(DS_CONFIG) curves --corner $* --at temp=$(DS_TEMPS) -j 1 --out $(DS_DIR)/curves.$*"; \
	echo "== $$cmd"; t0=$$(date +%s); \
	PDK=ihp-sg13g2 $$cmd > $(DS_DIR)/curves.$*.log 2>&1; rc=$$?; t1=$$(date +%s); \
	{ echo "config=$(DS_CONFIG)"; echo "bench=curves"; echo "corner=$*"; echo "command=$$cmd"; \
	  echo "commit=$$(git rev-parse --short=12 HEAD)"; \
	  echo "changed=$$(git --no-optional-locks status --porcelain -- xschem spice layout benches signoff tools/netlist.sh | tr '\n' ';')"; \
	  echo "exit=$$rc"; echo "start=$$t0"; echo "end=$$t1"; } > $@.tmp && mv $@.tmp $@; \
	echo "== curves $*: exit $$rc, $$((t1 - t0)) s"; \
	test $$rc -eq 0 || { tail -20 $(DS_DIR)/curves.$*.log; exit 1; }

datasheet-table:
	@test -n "$(RUN)" || { echo "datasheet-table: say which run VALUES comes from: RUN=\"...\"" >&2; exit 1; }
	$(PYTHON) tools/results_table.py signoff/giasdc.toml $(VALUES) "$(RUN)" --by-corner --fill docs/datasheet.md
