# giasdc: build, main job and tests.
#   make netlist   xschem leaf cells -> build/netlist/CELL.spice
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

sim: netlist
	signoff sim signoff/giasdc.toml func --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: pytest signoff

clean:
	rm -rf build
