#!/bin/sh
# Logic bench of giasdc_cfg (command bench, no corners): compiles and runs the Icarus
# self-checking bench (tb/giasdc_cfg_tb.sv) and the reset test (tb/giasdc_cfg_reset_tb.sv)
# against rtl/giasdc_cfg.sv in $SIGNOFF_DIR (build/logic when run by hand), and prints
#   failures = N         mismatches of the bench against its reference model
#   unknown_outputs = N  x or z on bw10, cal, sdo in the reset test
# with the number of checks of each under other names. Exits non-zero when a compile or a
# run fails, or when a bench ends without its summary line (that is a failure, never a 0).
# Run from the project's root: sh benches/logic.sh
set -u
dir=${SIGNOFF_DIR:-build/logic}
mkdir -p "$dir" || exit 2
rtl=rtl/giasdc_cfg.sv

# run NAME TB: compile and run one bench; its output goes to $dir/NAME.log
run() {
    name=$1; tb=$2
    if ! iverilog -g2012 -Wall -o "$dir/$name.vvp" "$rtl" "$tb" > "$dir/$name.compile.log" 2>&1; then
        cat "$dir/$name.compile.log" >&2
        echo "logic.sh: compile of $tb failed" >&2
        exit 1
    fi
    # 13.3 us of simulated time takes well under a second; 300 s is a hang
    if ! timeout 300 vvp -n "$dir/$name.vvp" > "$dir/$name.log" 2>&1; then
        tail -20 "$dir/$name.log" >&2
        echo "logic.sh: run of $tb failed" >&2
        exit 1
    fi
    grep -E '^(MISMATCH|UNKNOWN|TIMEOUT)' "$dir/$name.log" | head -50 >&2
}

# summary NAME WORD: the count after WORD on the bench's last SUMMARY line, or exit 1
summary() {
    line=$(grep -E "^SUMMARY giasdc_cfg_$1 checks [0-9]+ $2 [0-9]+\$" "$dir/$1.log" | tail -1)
    if [ -z "$line" ]; then
        echo "logic.sh: $1 ended without its summary line (see $dir/$1.log)" >&2
        exit 1
    fi
    echo "$line"
}

run tb tb/giasdc_cfg_tb.sv
run reset_tb tb/giasdc_cfg_reset_tb.sv
s1=$(summary tb mismatches) || exit 1
s2=$(summary reset_tb unknown) || exit 1
set -- $s1; checks=$4; failures=$6
set -- $s2; reset_checks=$4; unknown=$6
echo "checks = $checks"
echo "failures = $failures"
echo "reset_checks = $reset_checks"
echo "unknown_outputs = $unknown"
