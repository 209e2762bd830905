#!/bin/sh
# ------------------------------------------------------------------------------
# logic_bench.sh  gain logic benches in Icarus
# ------------------------------------------------------------------------------

set -u

die() { echo "logic_bench: $*" >&2; exit 1; }

[ -n "${SIGNOFF_DIR:-}" ] || die "SIGNOFF_DIR is not set"
mkdir -p "$SIGNOFF_DIR" || die "cannot make $SIGNOFF_DIR"
RTL=rtl/agrella_gainctl.sv
[ -f "$RTL" ] || die "no $RTL (run from the project's root)"

# run NAME TAG FIGURE [iverilog options]: compile tb/NAME.sv with the RTL, run it, print its
# messages and leave the FIGURE's value in $value.
run() {
    name=$1 tag=$2 fig=$3
    shift 3
    vvp_file="$SIGNOFF_DIR/$tag.vvp" log="$SIGNOFF_DIR/$tag.log"
    [ -f "tb/$name.sv" ] || die "no tb/$name.sv"
    iverilog -g2012 -Wall "$@" -o "$vvp_file" "tb/$name.sv" "$RTL" >"$SIGNOFF_DIR/$tag.compile.log" 2>&1 \
        || { cat "$SIGNOFF_DIR/$tag.compile.log" >&2; die "$tag: compile failed"; }
    # 120 s: the longest run (default windows) takes about 10 s; a hang is a failed run.
    timeout 120 vvp -n "$vvp_file" >"$log" 2>&1 || { tail -20 "$log" >&2; die "$tag: run failed"; }
    n=$(grep -c "^$fig = " "$log")
    [ "$n" -eq 1 ] || die "$tag: $n lines '$fig = N' in $log (one expected)"
    line=$(grep "^$fig = " "$log")
    echo "$line" | grep -Eq "^$fig = [0-9]+\$" || die "$tag: garbled line '$line'"
    # The bench's own messages (mismatches, the count of checks), without any figure line.
    grep -v "^$fig = " "$log" | grep -v '\$finish called' | sed -n '1,25p'
    echo "$tag: ${line#"$fig = "} $fig"
    value=${line#"$fig = "}
}

# Self-checking bench
# Short windows (equal, wake longer, acquisition longer, one and two cycles) cover every case
# many times over; the default windows run once.
failures=0
for windows in 5:7 7:5 3:3 2:2 1:1 1:4 2500:3750; do
    wake=${windows%:*} acq=${windows#*:}
    run agrella_gainctl_tb "agrella_gainctl_tb_${wake}_$acq" failures \
        -Pagrella_gainctl_tb.N_WAKE="$wake" -Pagrella_gainctl_tb.N_ACQ="$acq" || exit 1
    failures=$((failures + value))
done
echo "failures = $failures"

# Reset test
run agrella_gainctl_reset_tb agrella_gainctl_reset_tb unknowns || exit 1
echo "unknowns = $value"
