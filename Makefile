# giasdc: build, main job and tests.
#   make netlist   xschem leaf cells -> build/netlist/CELL.spice
#   make layout    the drawn core giasdc_ota (Magic script) -> build/layout/giasdc_ota.gds
#   make extracted its extracted netlist, parallel units merged -> build/extracted/
#   make flow      giasdc_cfg through the stock OpenROAD flow -> build/flow/ (netlist, odb, spef,
#                  timing_slow/fast.rpt)
#   make flow-spice build/flow/giasdc_cfg.spice, the routed gate netlist on the kit's cells
#   make datasheet benches/curves.sp at tt, ss, ff (0, 27, 85 C) -> docs/img/curves_*.png and
#                  the figures in docs/datasheet.md (outside CI, about 1 min)
#   make datasheet-table RUN="..." fills docs/datasheet.md's table of rows from a whole run
#   make sweeps    the model bench at 14 corners (0, 27, 85 C) and the sfdr deck at 4 frequencies
#                  -> docs/records/sweeps.md, docs/img/curves_sfdr.png (outside CI, about 25 min)
#   make sim       the main job: the func bench at typical, prints the differential output swing
#   make test      pytest on the project's measurement code, then `signoff run` on every
#                  configuration in signoff/ (only SIGNOFF PASS is signed off)
CELLS   := giasdc_ota giasdc_bias giasdc_mfb giasdc_bank
NETDIR  := build/netlist
NETLISTS := $(CELLS:%=$(NETDIR)/%.spice)
CONFIGS := $(filter-out signoff/wip_%.toml signoff/%.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3

.PHONY: all netlist sim test pytest signoff clean

all: netlist

netlist: $(NETLISTS)

$(NETDIR)/%.spice: xschem/%.sch xschem/%.sym tools/netlist.sh
	sh tools/netlist.sh $* $(NETDIR)

sim: netlist extracted flow-spice
	signoff sim signoff/giasdc.toml func --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist extracted flow-spice
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: pytest signoff

clean:
	rm -rf build

# Crossings (outside CI): each block's shortest benches once at the corners that the
# specification's ranges allow beyond the three of the locked file, from
# signoff/crossings/giasdc_crossings.toml; writes docs/crossings.md.
#   make crossings   one `signoff sim CONFIG BENCH --corner C` for each bench and corner
#                    (the rows' own `at` points), CROSS_JOBS (2) simulations at a time; each leaves
#                    build/crossings/BENCH.CORNER/ (signoff's folder), .log (its output)
#                    and .run (command, commit, exit status, times). The table keeps
#                    missed rows and failed runs; the target fails when a run gave no figures.
CROSS_CONFIG  := signoff/crossings/giasdc_crossings.toml
CROSS_CORNERS := ff_wcs ss_bcs ff_lv_hot sf fs
# startup first: the longest runs (10 to 35 min a corner, with the machine's load) start
# while the short ones fill in
CROSS_BENCHES := startup ac noise stab $(if $(wildcard benches/cm.sp),cm)
# cm's rows are mismatch rows (30 samples at tt and ss): at the crossings it runs on the
# nominal die at the rows' temperatures
CROSS_FLAGS_cm := --samples 0 --at temp=0,85
# more options for every run, e.g. CROSS_SIM_FLAGS=--schematic (with the drawn OTA
# extracted, one startup transient takes about 25 min in place of about 5)
CROSS_SIM_FLAGS ?=
CROSS_DIR     := build/crossings
# signoff sims at a time (each one simulation at a time)
CROSS_JOBS    ?= 2
CROSS_RUNS    := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),$(CROSS_DIR)/$(b).$(c).run))

.PHONY: crossings crossings-runs

crossings: netlist extracted flow-spice
	rm -rf $(CROSS_DIR)
	$(MAKE) --no-print-directory -j $(CROSS_JOBS) crossings-runs
	$(PYTHON) tools/crossings_table.py --config $(CROSS_CONFIG) --jobs $(CROSS_JOBS) --out docs/crossings.md $(CROSS_RUNS:.run=)

crossings-runs: $(CROSS_RUNS)

# one simulation at a time inside each signoff sim (-j 1); make -j CROSS_JOBS runs that many
$(CROSS_DIR)/%.run:
	@mkdir -p $(CROSS_DIR)
	@b=$(basename $*); c=$(patsubst .%,%,$(suffix $*)); \
	cmd="signoff sim $(CROSS_CONFIG) $$b --corner $$c $(CROSS_FLAGS_$(basename $*)) $(CROSS_SIM_FLAGS) -j 1 --out $(CROSS_DIR)/$*"; \
	echo "== $$cmd"; t0=$$(date +%s); \
	PDK=ihp-sg13g2 $$cmd > $(CROSS_DIR)/$*.log 2>&1; rc=$$?; t1=$$(date +%s); \
	{ echo "config=$(CROSS_CONFIG)"; echo "bench=$$b"; echo "corner=$$c"; echo "command=$$cmd"; \
	  echo "commit=$$(git rev-parse --short=12 HEAD)"; \
	  echo "changed=$$(git --no-optional-locks status --porcelain -- xschem spice layout benches signoff tools/netlist.sh | tr '\n' ';')"; \
	  echo "exit=$$rc"; echo "start=$$t0"; echo "end=$$t1"; } > $@.tmp && mv $@.tmp $@; \
	echo "== $$b $$c: exit $$rc, $$((t1 - t0)) s"

# The drawn core: layout/giasdc_ota.tcl (Magic, the kit's device generators) writes
# build/layout/giasdc_ota.gds; layout/extblock.py adds the EXTBlock that Magic leaves out
# of rppd. layout-png draws docs/img/giasdc_ota_layout.png from that GDS (KLayout's Python).
PYTHON_EXE ?= python3
.PHONY: layout layout-png
layout:
	rm -f build/layout/giasdc_ota.gds
	PDK=ihp-sg13g2 PDK_ROOT=$${PDK_ROOT:-/opt/pdk} magic -dnull -noconsole \
	  -rcfile $${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/giasdc_ota.tcl </dev/null
	test -s build/layout/giasdc_ota.gds
	$(PYTHON_EXE) layout/extblock.py build/layout/giasdc_ota.gds

layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py

# The netlist that the stage's benches simulate for giasdc_ota (signoff/giasdc.toml, key
# extracted): signoff's own extraction of the drawn core (Magic, capacitance), with its
# parallel unit transistors merged into m by layout/merge_units.py (221 transistors become
# 22; the same currents and charges, about four times faster transients: docs/design-notes.md,
# note 15). signoff run checks that it matches the schematic and holds Magic's capacitance.
.PHONY: extracted
extracted: layout $(NETDIR)/giasdc_ota.spice
	PDK=ihp-sg13g2 signoff extract signoff/giasdc_ota.toml giasdc_ota
	$(PYTHON) layout/merge_units.py build/extracted/giasdc_ota.spice build/extracted/giasdc_ota_merged.spice

# giasdc_cfg: the configuration register's flow (keeps this file's default goal)
include flow/flow.mk

# the datasheet's curves and its tables (outside CI): datasheet.mk
include datasheet.mk

# records too long for CI (the model's HD3 sweep, sfdr at four frequencies, the cal rule over
# process and passives): sweeps.mk
include sweeps.mk
