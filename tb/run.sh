#!/bin/sh
# Runs the receiver's bench: sh tb/run.sh [OUTDIR [icarus|verilator]], from the project's root.
# OUTDIR (default build/rx_tb) takes every file the run writes. Icarus (iverilog -g2012, vvp) is
# the bench's simulator; "verilator" builds the same bench with verilator --binary --timing.
# Prints the bench's lines. Exits non-zero when a tool is missing or fails, or when the bench
# printed no "failures =" line or no checks; a run with failures exits 0 and prints their count
# for the reader (signoff's row) to judge.
set -u
out=${1:-build/rx_tb}
sim=${2:-icarus}
top=icefall_sense_rx_tb
srcs="tb/icefall_sense_rx_tb.sv rtl/icefall_sense_rx.sv"

case $sim in
    icarus) tools="iverilog vvp" ;;
    verilator) tools="verilator" ;;
    *) echo "run.sh: unknown simulator '$sim' (icarus or verilator)" >&2; exit 1 ;;
esac
for t in $tools; do
    command -v "$t" >/dev/null 2>&1 || { echo "run.sh: $t not found" >&2; exit 1; }
done
for f in $srcs; do
    [ -f "$f" ] || { echo "run.sh: $f not found (run from the project's root)" >&2; exit 1; }
done
mkdir -p "$out" || exit 1
log=$out/$top.log
rm -f "$log"

if [ "$sim" = icarus ]; then
    rm -f "$out/$top.vvp"
    iverilog -g2012 -Wall -Wno-timescale -s "$top" -o "$out/$top.vvp" $srcs >"$out/compile.log" 2>&1
    rc=$?
    cat "$out/compile.log"
    [ $rc -eq 0 ] || { echo "run.sh: iverilog failed (exit $rc)" >&2; exit 1; }
    vvp -n "$out/$top.vvp" >"$log" 2>&1
    rc=$?
else
    rm -rf "$out/obj"
    # ZERODLY: the bench's delays are computed; none is zero (the phases start at 500 ps)
    verilator --binary --timing -j 2 -Wno-fatal -Wno-ZERODLY --top-module "$top" \
        -Mdir "$out/obj" $srcs >"$out/compile.log" 2>&1
    rc=$?
    [ $rc -eq 0 ] || { cat "$out/compile.log"; echo "run.sh: verilator failed (exit $rc)" >&2; exit 1; }
    "$out/obj/V$top" >"$log" 2>&1
    rc=$?
fi
cat "$log"
[ $rc -eq 0 ] || { echo "run.sh: the simulation failed (exit $rc)" >&2; exit 1; }

grep -Eq '^failures = [0-9]+$' "$log" ||
    { echo "run.sh: the bench printed no failures line" >&2; exit 1; }
grep -Eq '^checks = [1-9][0-9]*$' "$log" ||
    { echo "run.sh: the bench printed no checks" >&2; exit 1; }
exit 0
