# giasdc_cfg through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME,
# platform ihp-sg13g2), included by the project's Makefile.
#   make flow         synthesis to routed layout in build/flow/ (the flow's results, logs,
#                     reports and objects folders there), then timing one corner at a time
#                     (flow/sta_corner.tcl): build/flow/timing_slow.rpt, timing_fast.rpt;
#                     copies of the final netlist, database and parasitics as
#                     build/flow/giasdc_cfg.{v,odb,spef}. Reruns the whole flow when the
#                     RTL or a file of flow/ changes (about 45 s from clean, two cores).
#                     benches/logic.sh runs the Icarus benches on giasdc_cfg.v with the
#                     kit's cell models (flow-spice, and so the signoff target, builds it).
#   make flow-spice   build/flow/giasdc_cfg.spice: the final gate netlist on the kit's
#                     standard cells (tools/gates2spice.py), for ngspice.
# keep the including Makefile's default goal
FLOW_SAVED_GOAL := $(.DEFAULT_GOAL)
FLOW_HOME   ?= /opt/orfs/flow
FLOW_BUILD  := build/flow
FLOW_RES    := $(FLOW_BUILD)/results/ihp-sg13g2/giasdc_cfg/base
FLOW_SRCS   := rtl/giasdc_cfg.sv flow/config.mk flow/giasdc_cfg.sdc flow/post_cts.tcl \
               flow/make_tracks.tcl flow/fastroute.tcl
FLOW_LIBDIR := $(FLOW_HOME)/platforms/ihp-sg13g2/lib
FLOW_LIB_slow := $(FLOW_LIBDIR)/sg13g2_stdcell_slow_1p08V_125C.lib
FLOW_LIB_fast := $(FLOW_LIBDIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
# two cores at most (house rule)
FLOW_CORES  ?= 2
PDK_ROOT    ?= /opt/pdk
PYTHON      ?= python3
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: flow flow-spice flow-clean

flow: $(FLOW_BUILD)/timing_slow.rpt $(FLOW_BUILD)/timing_fast.rpt $(FLOW_BUILD)/giasdc_cfg.v

$(FLOW_RES)/6_final.odb: $(FLOW_SRCS)
	rm -rf $(FLOW_BUILD)/results $(FLOW_BUILD)/logs $(FLOW_BUILD)/reports $(FLOW_BUILD)/objects
	mkdir -p $(FLOW_BUILD)
	$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(CURDIR)/$(FLOW_BUILD) NUM_CORES=$(FLOW_CORES) finish
	test -s $@ && test -s $(FLOW_RES)/6_final.v && test -s $(FLOW_RES)/6_final.spef

$(FLOW_RES)/6_final.v $(FLOW_RES)/6_final.spef: $(FLOW_RES)/6_final.odb

$(FLOW_BUILD)/giasdc_cfg.v: $(FLOW_RES)/6_final.odb
	cp $(FLOW_RES)/6_final.v $@
	cp $(FLOW_RES)/6_final.odb $(FLOW_BUILD)/giasdc_cfg.odb
	cp $(FLOW_RES)/6_final.spef $(FLOW_BUILD)/giasdc_cfg.spef

$(FLOW_BUILD)/timing_%.rpt: $(FLOW_RES)/6_final.odb flow/sta_corner.tcl
	CORNER=$* LIB=$(FLOW_LIB_$*) ODB=$(FLOW_RES)/6_final.odb SPEF=$(FLOW_RES)/6_final.spef \
	  SDC=flow/giasdc_cfg.sdc openroad -no_init -no_splash -threads 1 -exit flow/sta_corner.tcl \
	  > $@.tmp 2>&1 || { tail -30 $@.tmp; exit 1; }
	grep -q '^GIASDC_CFG_TIMING corner $* ' $@.tmp
	mv $@.tmp $@

flow-spice: $(FLOW_BUILD)/giasdc_cfg.spice

$(FLOW_BUILD)/giasdc_cfg.spice: $(FLOW_BUILD)/giasdc_cfg.v tools/gates2spice.py
	$(PYTHON) tools/gates2spice.py --cells $(STDCELL_SPICE) --top giasdc_cfg \
	  -o $@ $(FLOW_BUILD)/giasdc_cfg.v

flow-clean:
	rm -rf $(FLOW_BUILD)

ifneq ($(FLOW_SAVED_GOAL),)
.DEFAULT_GOAL := $(FLOW_SAVED_GOAL)
endif
