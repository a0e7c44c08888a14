#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# simulate.sh  the adder netlist with the cells' Verilog models in Icarus
# ----------------------------------------------------------------------------
# block/simulate.sh NETLIST PAIRS_VH WORK: exit 0 when all 256 pairs hold.
# The cells' models come from verilog/, or from the folder DCVS_MODELS names.
set -u
netlist=$1
pairs=$2
work=$3
root=$(cd "$(dirname "$0")/.." && pwd)
models=${DCVS_MODELS:-$root/verilog}
mkdir -p "$work"
cp "$pairs" "$work/pairs.vh" || exit 2
iverilog -g2012 -o "$work/adder.vvp" -I "$work" "$models"/dcvs_*.v "$netlist" "$root/block/tb_adder.v" \
    > "$work/compile.log" 2>&1 || { cat "$work/compile.log"; exit 2; }
vvp -n "$work/adder.vvp" > "$work/sim.log" 2>&1
tail -n 3 "$work/sim.log"
grep -q "^ADDER PASS$" "$work/sim.log"
