#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# check_routed.sh  every listed row cell in the routed database
# ----------------------------------------------------------------------------
# block/check_routed.sh DEF NETLIST: exit 0 when every cell of
# signoff/dcvs.toml's [library] list, fillers and tap included, has an
# instance in the DEF, and every instance of the written netlist is there
# with its master unchanged.
set -u
def=$1
netlist=$2
root=$(cd "$(dirname "$0")/.." && pwd)
[ -r "$def" ] || { echo "check_routed: cannot read $def"; exit 2; }
[ -r "$netlist" ] || { echo "check_routed: cannot read $netlist"; exit 2; }
cells=$(tclsh <<TCL
source $root/block/adder.tcl
puts [join [adder::listed_cells $root/signoff/dcvs.toml] " "]
TCL
) || { echo "check_routed: cannot read the listed cells"; exit 2; }
[ -n "$cells" ] || { echo "check_routed: no listed cell"; exit 2; }
missing=0
for cell in $cells; do
    count=$(grep -cE "^\s*- \S+ $cell( |$)" "$def")
    echo "check_routed: $cell $count"
    [ "$count" -gt 0 ] || missing=$((missing + 1))
done
[ "$missing" -eq 0 ] || echo "check_routed: $missing listed cells have no instance in $def"

# the written instances, each with its own master
changed=0
written=0
while read -r master name; do
    written=$((written + 1))
    grep -qE "^\s*- $name $master( |\$)" "$def" || { echo "check_routed: $name ($master) is not in $def as written"; changed=$((changed + 1)); }
done < <(grep -oE "^\s+dcvs_\S+ \S+ \(" "$netlist" | sed 's/ (//')
[ "$written" -gt 0 ] || { echo "check_routed: no instance in $netlist"; exit 2; }
echo "check_routed: $((written - changed)) of $written written instances kept"
[ "$missing" -eq 0 ] && [ "$changed" -eq 0 ]
