#!/bin/sh
# Receiver bench runner

set -u
out=${1:-build/rx_tb}
sim=${2:-icarus}
top=icefall_sense_rx_tb
srcs="tb/icefall_sense_rx_tb.sv rtl/icefall_sense_rx.sv"

# check the simulator and sources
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

# build and run the bench
echo "rx: building with $sim in $out" >&2
if [ "$sim" = icarus ]; then
    rm -f "$out/$top.vvp"
    iverilog -g2012 -Wall -Wno-timescale -s "$top" -o "$out/$top.vvp" $srcs >"$out/compile.log" 2>&1
    rc=$?
    cat "$out/compile.log"
    [ $rc -eq 0 ] || { echo "run.sh: iverilog failed (exit $rc)" >&2; exit 1; }
    echo "rx: running" >&2
    vvp -n "$out/$top.vvp" >"$log" 2>&1
    rc=$?
else
    rm -rf "$out/obj"
    # ZERODLY is waived, since the bench's delays are computed and none is zero
    verilator --binary --timing -j 2 -Wno-fatal -Wno-ZERODLY --top-module "$top" \
        -Mdir "$out/obj" $srcs >"$out/compile.log" 2>&1
    rc=$?
    [ $rc -eq 0 ] || { cat "$out/compile.log"; echo "run.sh: verilator failed (exit $rc)" >&2; exit 1; }
    echo "rx: running" >&2
    "$out/obj/V$top" >"$log" 2>&1
    rc=$?
fi
cat "$log"
[ $rc -eq 0 ] || { echo "run.sh: the simulation failed (exit $rc)" >&2; exit 1; }

# check that the bench printed its counts
# A run with failures still exits 0, since the reader of the counts judges them.
grep -Eq '^failures = [0-9]+$' "$log" ||
    { echo "run.sh: the bench printed no failures line" >&2; exit 1; }
grep -Eq '^checks = [1-9][0-9]*$' "$log" ||
    { echo "run.sh: the bench printed no checks" >&2; exit 1; }
echo "rx: done, $(grep -E '^failures = ' "$log")" >&2
exit 0
