# giasdc sweeps: the records too long for CI (architecture.md, section 9), outside CI.
# Included by the project's Makefile.
#   make sweeps   on signoff/sweeps/giasdc_sweeps.toml (signoff/giasdc.toml and the crossing
#                 corners, plus the bench sfdr_f and six process-and-passives corners):
#                   - the model bench (benches/model_bench.py) at every corner of SW_CORNERS,
#                     each at 0, 27 and 85 C: the model's parameters (model_params.json in
#                     each point's folder) and the stage's own .ac with the calibration rule;
#                   - the sfdr bench's deck at tt with the tone at 40e6*K/128 for K in SW_FIN_K;
#                 then tools/sweeps.py writes docs/records/sweeps.md (the model's HD3 against
#                 frequency and amplitude at tt, ss and ff, the transistors' SFDR beside it,
#                 the calibration rule over process and passive spread) and
#                 docs/img/curves_sfdr.png. Each run leaves build/sweeps/BENCH.CORNER/
#                 (signoff's folder), .log (its output) and .run (command, commit, exit status,
#                 times). Runs one after another, each two simulations at a time (the model
#                 bench runs two ngspice at once; sfdr_f runs two points at once with -j 2), one
#                 thread each. A failed run stays in the record as failed; the target then
#                 fails after writing it. About 25 min on two cores (first run: the model bench
#                 44 to 52 s a corner for its three temperatures, sfdr_f 13.5 min for its four
#                 points, extracted core).
#                 Needs `make netlist extracted flow-spice` once: it makes the netlists and the
#                 flow's gate netlist when they are stale, and the drawn core's extraction only
#                 when build/extracted/giasdc_ota_merged.spice is missing.
SW_CONFIG  := signoff/sweeps/giasdc_sweeps.toml
SW_DIR     := build/sweeps
SW_CORNERS := tt ss ff ff_wcs ss_bcs ff_lv_hot sf fs tt_bcs tt_wcs sf_bcs sf_wcs fs_bcs fs_wcs
SW_TEMPS   := 0,27,85
SW_FIN_K   := 7,13,19,25
SW_MODEL_RUNS := $(SW_CORNERS:%=$(SW_DIR)/model.%.run)
SW_SFDR_RUN   := $(SW_DIR)/sfdr_f.tt.run
SW_FLAGS_model  = --at temp=$(SW_TEMPS) -j 1
SW_FLAGS_sfdr_f = --at fin_k=$(SW_FIN_K) -j 2
PYTHON     ?= python3
# the makefile that make was started on (the project's Makefile, which includes this one)
SW_TOP     := $(firstword $(MAKEFILE_LIST))

.PHONY: sweeps sweeps-runs sweeps-table sweeps-extracted

sweeps: netlist flow-spice sweeps-extracted
	rm -rf $(SW_DIR)
	$(MAKE) --no-print-directory -f $(SW_TOP) -j 1 sweeps-runs
	$(MAKE) --no-print-directory -f $(SW_TOP) sweeps-table

sweeps-extracted:
	@test -s build/extracted/giasdc_ota_merged.spice || $(MAKE) --no-print-directory -f $(SW_TOP) extracted

sweeps-runs: $(SW_MODEL_RUNS) $(SW_SFDR_RUN)

sweeps-table:
	$(PYTHON) tools/sweeps.py --config $(SW_CONFIG) --sfdr $(SW_SFDR_RUN:.run=) \
	  --crossings docs/crossings.md --out docs/records/sweeps.md --png docs/img/curves_sfdr.png \
	  $(SW_MODEL_RUNS:.run=)

# one signoff sim for each BENCH.CORNER; a failed run is recorded, and the table keeps it
$(SW_DIR)/%.run:
	@mkdir -p $(SW_DIR)
	@b=$(basename $*); c=$(patsubst .%,%,$(suffix $*)); \
	cmd="signoff sim $(SW_CONFIG) $$b --corner $$c $(SW_FLAGS_$(basename $*)) --out $(SW_DIR)/$*"; \
	echo "== $$cmd"; t0=$$(date +%s); \
	PDK=ihp-sg13g2 $$cmd > $(SW_DIR)/$*.log 2>&1; rc=$$?; t1=$$(date +%s); \
	{ echo "config=$(SW_CONFIG)"; echo "bench=$$b"; echo "corner=$$c"; echo "command=$$cmd"; \
	  echo "commit=$$(git rev-parse --short=12 HEAD)"; \
	  echo "changed=$$(git --no-optional-locks status --porcelain -- xschem spice layout benches model signoff tools/netlist.sh | tr '\n' ';')"; \
	  echo "exit=$$rc"; echo "start=$$t0"; echo "end=$$t1"; } > $@.tmp && mv $@.tmp $@; \
	echo "== $$b $$c: exit $$rc, $$((t1 - t0)) s"
