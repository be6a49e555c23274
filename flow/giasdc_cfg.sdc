# giasdc_cfg timing constraints (OpenSTA; times in ns, loads in pF as in IHP's Liberty).
# Read by the flow (flow/config.mk) before the clock tree and again after it
# (flow/post_cts.tcl, with ::clock_tree_built set), and by flow/sta_corner.tcl.
set clk_period 20.0
current_design giasdc_cfg

# Shift clock: up to 50 MHz (architecture.md, section 8).
create_clock -name clk -period $clk_period [get_ports clk]

# le is the clock of the output register: its rising edge loads {bw10, cal} from the shift
# register by itself, with clk stopped, so it is timed as its own clock, not as data. The
# load rule has the host move le only while clk is stopped; this clock puts le's edges a
# quarter clk period (5 ns) away from clk's rising edges at the clk rate (rise at 5 ns,
# fall at 15 ns), so the paths between the two are timed with that gap as the host's
# budget: shift register (clk) to output register (le), the synchronised reset (clk) to
# the output register's recovery and removal, and le as the shift register's hold
# enable (le) into the shift register (clk).
create_clock -name le -period $clk_period \
  -waveform [list [expr {$clk_period / 4}] [expr {3 * $clk_period / 4}]] [get_ports le]

# Jitter and skew not in the tree: 100 ps setup, 50 ps hold.
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Sign-off derate: 5 % on cell and net delays, early and late.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# Ports: driven by a 4x buffer, each output loads 10 fF; IHP's Liberty limits fanout to 8.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Port delays count from the mean clock arrival at the registers once the tree is built
# (/opt/signoff/sdc.tcl; before the tree the words are just -clock NAME).
source /opt/signoff/sdc.tcl
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set at_clk [at_mean_arrival clk]
set at_le  [at_mean_arrival le]

# sdi and sdo: the daisy chain. sdi comes from the previous channel's sdo or from the
# host within 20 % of the period (4 ns); sdo gives the next channel the same budget.
set_input_delay  {*}$at_clk -max 4.0 [get_ports sdi]
set_input_delay  {*}$at_clk -min 0.0 [get_ports sdi]
set_output_delay {*}$at_clk -max 4.0 [get_ports sdo]
set_output_delay {*}$at_clk -min 0.0 [get_ports sdo]

# bw10 and cal: static levels into the analog mode and cal banks, launched by le; they
# get the same 20 % budget against le.
set_output_delay {*}$at_le -max 4.0 [get_ports {bw10 cal}]
set_output_delay {*}$at_le -min 0.0 [get_ports {bw10 cal}]

# rst_n is asynchronous: it clears the reset synchroniser at once, and its release is
# resynchronised to clk by two flip-flops. Its input delay against clk only gives its
# paths a start; the bound that replaces the clock relation is half a period without
# clock latency, and there is no hold (removal) check on it.
set_input_delay  {*}$at_clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
