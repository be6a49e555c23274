#!/bin/sh
# Logic bench of giasdc_cfg (command bench, no corners): compiles and runs the Icarus
# self-checking bench (tb/giasdc_cfg_tb.sv) and the reset test (tb/giasdc_cfg_reset_tb.sv)
# in $SIGNOFF_DIR (build/logic when run by hand), each twice:
# - against the RTL, rtl/giasdc_cfg.sv, printing
#     failures = N               mismatches of the bench against its reference model
#     unknown_outputs = N        x or z on bw10, cal, sdo in the reset test
# - against the flow's routed gate netlist, build/flow/giasdc_cfg.v (make flow; the netlist
#   that tools/gates2spice.py turns into the SPICE of func, cfg and cfg_gates), on the kit's
#   standard-cell Verilog models (sg13g2_stdcell.v with its UDPs, sg13g2_udp.v), printing
#     gates_failures = N         the same, on the gate netlist
#     gates_unknown_outputs = N  the same, on the gate netlist
# with the number of checks of each under other names, and the outputs unknown just before
# reset (powerup_unknown, gates_powerup_unknown: 3 when the test starts from registers at
# x, as it should; no row judges them). The cell models' flip-flops are UDPs that start at
# x, as a register does at power-up. Icarus reads their specify blocks without timing (its
# default, -gno-specify; it prints 'sorry' for their ifnone edge paths into the compile
# log, and the kit gives zero delays there anyway), so the gate runs are zero-delay: timing
# is the flow bench's (benches/flow.sh).
# Exits non-zero when the netlist or the models are missing, when a compile or a run
# fails, or when a bench ends without its summary line (that is a failure, never a 0).
# The netlist is read as built: the Makefile's signoff target builds it (flow-spice needs
# it), and a note on stderr says when it is older than what make would build it from.
# Run from the project's root: sh benches/logic.sh
set -u
dir=${SIGNOFF_DIR:-build/logic}
mkdir -p "$dir" || exit 2
rtl=rtl/giasdc_cfg.sv
gates=build/flow/giasdc_cfg.v
cellv=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
cells="$cellv/sg13g2_stdcell.v $cellv/sg13g2_udp.v"

fail() { echo "logic.sh: $*" >&2; exit 1; }

# run NAME TB DESIGN...: compile TB with the design's files and run it; its output goes to
# $dir/NAME.log
run() {
    name=$1; tb=$2; shift 2
    if ! iverilog -g2012 -Wall -o "$dir/$name.vvp" "$tb" "$@" > "$dir/$name.compile.log" 2>&1; then
        grep -v 'sorry: ifnone with an edge-sensitive path' "$dir/$name.compile.log" | tail -30 >&2
        fail "compile of $tb with $* failed (see $dir/$name.compile.log)"
    fi
    # 13.3 us of simulated time takes well under a second, gates too; 300 s is a hang
    if ! timeout 300 vvp -n "$dir/$name.vvp" > "$dir/$name.log" 2>&1; then
        tail -20 "$dir/$name.log" >&2
        fail "run of $name ($tb) failed"
    fi
    grep -E '^(MISMATCH|UNKNOWN|TIMEOUT)' "$dir/$name.log" | head -50 | sed "s/^/$name: /" >&2
}

# summary NAME BENCH WORD: the bench's last SUMMARY line in $dir/NAME.log, or exit 1
summary() {
    line=$(grep -E "^SUMMARY giasdc_cfg_$2 checks [0-9]+ $3 [0-9]+\$" "$dir/$1.log" | tail -1)
    [ -n "$line" ] || fail "$1 ended without its summary line (see $dir/$1.log)"
    echo "$line"
}

# powerup NAME: the count of unknown outputs before reset on the reset test's POWERUP line
# in $dir/NAME.log, or exit 1
powerup() {
    n=$(sed -n 's/^POWERUP giasdc_cfg_reset_tb bw10 [01xz] cal [01xz] sdo [01xz] unknown \([0-3]\)$/\1/p' "$dir/$1.log" | tail -1)
    [ -n "$n" ] || fail "$1 printed no POWERUP line (see $dir/$1.log)"
    echo "$n"
}

# the RTL
run tb tb/giasdc_cfg_tb.sv "$rtl"
run reset_tb tb/giasdc_cfg_reset_tb.sv "$rtl"
s1=$(summary tb tb mismatches) || exit 1
s2=$(summary reset_tb reset_tb unknown) || exit 1
p2=$(powerup reset_tb) || exit 1

# the routed gate netlist on the kit's cell models
[ -s "$gates" ] || fail "$gates is missing: run make flow"
for f in $cells; do [ -s "$f" ] || fail "the kit's cell model $f is missing"; done
grep -q '^ *module giasdc_cfg *(' "$gates" || fail "$gates holds no module giasdc_cfg"
if grep -qE '^[[:space:]]*(always|initial)' "$gates" || ! grep -qE '^[[:space:]]*sg13g2_[a-z0-9_]+ ' "$gates"; then
    fail "$gates is no gate netlist on the kit's cells (always or initial blocks, or no sg13g2_ cell)"
fi
make -q --no-print-directory -f flow/flow.mk "$gates" > /dev/null 2>&1
case $? in
    0) ;;
    1) echo "logic.sh: note: $gates is older than what make flow builds it from (make flow renews it)" >&2 ;;
    *) echo "logic.sh: note: make -q could not tell whether $gates is current" >&2 ;;
esac
run gates_tb tb/giasdc_cfg_tb.sv "$gates" $cells
run gates_reset_tb tb/giasdc_cfg_reset_tb.sv "$gates" $cells
s3=$(summary gates_tb tb mismatches) || exit 1
s4=$(summary gates_reset_tb reset_tb unknown) || exit 1
p4=$(powerup gates_reset_tb) || exit 1

set -- $s1; checks=$4; failures=$6
set -- $s2; reset_checks=$4; unknown=$6
set -- $s3; g_checks=$4; g_failures=$6
set -- $s4; g_reset_checks=$4; g_unknown=$6
echo "checks = $checks"
echo "failures = $failures"
echo "reset_checks = $reset_checks"
echo "unknown_outputs = $unknown"
echo "powerup_unknown = $p2"
echo "gates_checks = $g_checks"
echo "gates_failures = $g_failures"
echo "gates_reset_checks = $g_reset_checks"
echo "gates_unknown_outputs = $g_unknown"
echo "gates_powerup_unknown = $p4"
