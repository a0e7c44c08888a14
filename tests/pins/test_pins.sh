#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_pins.sh  OpenROAD keeps every CDL port of every cell
# ----------------------------------------------------------------------------
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$(dirname "$here")")
cases=$root/tests/cases/pins
hd_tech=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
hs_tech=${FLOW_HOME:-/opt/orfs/flow}/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef
count=0

# runs the check, keeping its exit code in $got and its output in $out
pins() {
    out=$(PINS_TECH=$1 PINS_CDL=$2 PINS_LEFS=$3 timeout 120 \
        openroad -exit -no_init -no_splash "$here/pins.tcl" 2>&1 </dev/null)
    got=$?
}

case_line() {
    count=$((count + 1))
    echo "$1 pins: $2"
}

expect() {
    local want=$1 got=$2 what=$3 pattern=$4
    if [ "$got" = "$want" ] && grep -qE "$pattern" <<<"$out"; then
        case_line PASS "$what"
    else
        case_line FAIL "$what (exit $got, wanted $want)"
        tail -n 5 <<<"$out" | sed 's/^/    /'
    fi
}

library="$root/lef/dcvs_site.lef $(ls "$root"/lef/dcvs_*_?.lef | tr '\n' ' ')"

# ============================================================================
# Library with the kit's technology LEF
# ============================================================================

pins "$hd_tech" "$root/cells" "$library"
expect 0 "$got" "every port of every cell kept with sky130_fd_sc_hd's technology LEF" "without a shape"
grep -E '^(KEPT|MISSING) ' <<<"$out" | sed 's/^/NOTE pins: /'

# ============================================================================
# Cases that must fail
# ============================================================================

# sky130hs defines no nwell or pwell, so VPB and VNB lose every shape
pins "$hs_tech" "$root/cells" "$library"
expect 1 "$got" "sky130hs technology LEF drops VPB and VNB" "^MISSING dcvs_and2_1 VPB"

pins "$hs_tech" "$cases" "$root/lef/dcvs_site.lef $cases/well_first.lef"
expect 1 "$got" "a pin whose first layer is nwell is dropped with sky130hs" "^MISSING well_first VPWR"

pins "$hd_tech" "$cases" "$root/lef/dcvs_site.lef $cases/well_first.lef"
expect 0 "$got" "the same pin is kept where nwell is defined" "^KEPT well_first VGND:1 VPWR:2"

pins "$hd_tech" "$cases/garbled" "$root/lef/dcvs_site.lef $cases/well_first.lef"
expect 2 "$got" "an unclosed .SUBCKT is refused" "has no .ENDS"

pins "$hd_tech" "$cases" "$root/lef/dcvs_site.lef $cases/absent.lef"
expect 2 "$got" "a missing LEF is refused" "cannot read .*absent.lef"

pins "$hd_tech" "$cases/absent" "$library"
expect 2 "$got" "a missing CDL folder is refused" "no CDL folder"

echo "DONE pins $count"
