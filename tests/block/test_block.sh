#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_block.sh  adder netlist writer and block simulation
# ----------------------------------------------------------------------------
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$(dirname "$here")")
cases=$root/tests/cases/block
work=${DCVS_TEST_SCRATCH:-$(mktemp -d)}/block
mkdir -p "$work"
count=0

report() {
    count=$((count + 1))
    echo "$1 block: $2"
}

# ============================================================================
# Writer
# ============================================================================

if tclsh "$root/block/adder.tcl" "$work/out" > "$work/write.log" 2>&1; then
    report PASS "writer writes the adder from the listed cells ($(grep -m 1 "^adder: wrote" "$work/write.log"))"
else
    report FAIL "writer writes the adder from the listed cells ($(tail -n 1 "$work/write.log"))"
fi

cat > "$work/missing.tcl" <<TCL
source $root/block/adder.tcl
set listed [adder::listed_cells $root/signoff/dcvs.toml]
if {[catch {adder::write $work/missing [concat \$listed dcvs_mux2_1]} message]} {
    puts "REFUSED \$message"
} else {
    puts "WRITTEN"
}
if {[catch {adder::listed_cells $root/signoff/absent.toml} message]} { puts "REFUSED \$message" } else { puts "READ" }
TCL
out=$(tclsh "$work/missing.tcl" 2>&1)
if grep -q "^REFUSED .*leaves out listed row cells: dcvs_mux2_1" <<<"$out" && [ ! -e "$work/missing/adder4.v" ]; then
    report PASS "writer refuses a cell list with dcvs_mux2_1 missing from the netlist"
else
    report FAIL "writer refuses a cell list with dcvs_mux2_1 missing from the netlist ($out)"
fi
if grep -q "^REFUSED adder: cannot read" <<<"$out"; then
    report PASS "writer refuses a missing sign-off file"
else
    report FAIL "writer refuses a missing sign-off file ($out)"
fi

# GT chain wiring
chain=$(grep -cE "^    dcvs_maj3_[124] u_gt[0-3] \(\.A\((c|cmp)\[[0-3]\]\), \.A_N\((c|cmp)_n\[[0-3]\]\), \.B\(rb_n\[([0-3])\]\), \.B_N\(rb\[\3\]\), \.C\(ra\[\3\]\), \.C_N\(ra_n\[\3\]\)" "$work/out/adder4.v")
drives=$(grep -oE "^    dcvs_maj3_[124] " "$work/out/adder4.v" | sort -u | wc -l)
if [ "$chain" -eq 4 ] && [ "$drives" -eq 3 ] && grep -q "u_gt0 (.A(c\[0\]), .A_N(c_n\[0\])" "$work/out/adder4.v"; then
    report PASS "GT chain of four dcvs_maj3 in drives 1, 2 and 4 takes B's rails exchanged"
else
    report FAIL "GT chain of four dcvs_maj3 in drives 1, 2 and 4 takes B's rails exchanged ($chain stages, $drives drives)"
fi

# complement checks of every cell
unpaired=$(grep "^adder: no input pairs" "$work/write.log")
if [ -z "$unpaired" ] && [ -s "$work/out/pairs.vh" ]; then
    report PASS "pairs.vh checks the input pairs of every cell"
elif [ -n "$unpaired" ]; then
    report MISS "pairs.vh checks the input pairs of every cell (${unpaired#adder: })"
else
    report FAIL "pairs.vh checks the input pairs of every cell (no pairs.vh)"
fi

# ============================================================================
# Simulation
# ============================================================================

if "$root/block/simulate.sh" "$work/out/adder4.v" "$work/out/pairs.vh" "$work/sim" > "$work/sim.txt" 2>&1; then
    report PASS "all 256 pairs of the written adder ($(grep '^adder:' "$work/sim.txt"))"
else
    report FAIL "all 256 pairs of the written adder ($(tail -n 3 "$work/sim.txt" | tr '\n' ' '))"
fi
# Each miswired netlist must run and fail on its own check, because a
# netlist that does not compile fails the simulation as well.
for entry in "adder_rails_swapped:^sum " "adder_complement_miswired:^pair u_g1\.A/A_N " "adder_gt_unexchanged:^GT of "; do
    case=${entry%%:*}
    expected=${entry#*:}
    mkdir -p "$work/$case.src"
    cp "$work/out/adder4.v" "$work/$case.src/adder4.v"
    if ! patch -s -p1 -d "$work/$case.src" < "$cases/$case.patch" > "$work/$case.patch.txt" 2>&1; then
        report FAIL "$case fails the simulation (the patch does not apply: $(head -n 1 "$work/$case.patch.txt"))"
    elif "$root/block/simulate.sh" "$work/$case.src/adder4.v" "$work/out/pairs.vh" "$work/$case" > "$work/$case.txt" 2>&1; then
        report FAIL "$case fails the simulation (it passed)"
    elif ! grep -qE "^adder: 256 pairs, [1-9][0-9]* errors" "$work/$case.txt" || ! grep -qE "$expected" "$work/$case/sim.log"; then
        report FAIL "$case fails the simulation on its own check ($(tail -n 3 "$work/$case.txt" | tr '\n' ' '))"
    else
        report PASS "$case fails the simulation ($(grep '^adder:' "$work/$case.txt"))"
    fi
done

# ============================================================================
# Routed database
# ============================================================================

out=$("$root/block/check_routed.sh" "$cases/routed_no_fill.def" "$cases/netlist_two.v" 2>&1); code=$?
if [ "$code" -eq 1 ] && grep -q "dcvs_fill_1 0" <<<"$out" && grep -q "2 of 2 written instances kept" <<<"$out"; then
    report PASS "routed check finds the fillers missing and the written instances kept"
else
    report FAIL "routed check finds the fillers missing and the written instances kept (exit $code: $(tail -n 2 <<<"$out" | tr '\n' ' '))"
fi
sed 's/u_g0 dcvs_and2_1/u_g0 dcvs_xor2_1/' "$cases/routed_no_fill.def" > "$work/resized.def"
out=$("$root/block/check_routed.sh" "$work/resized.def" "$cases/netlist_two.v" 2>&1); code=$?
if [ "$code" -eq 1 ] && grep -q "u_g0 (dcvs_and2_1) is not in" <<<"$out"; then
    report PASS "routed check finds an instance whose master changed"
else
    report FAIL "routed check finds an instance whose master changed (exit $code)"
fi
out=$("$root/block/check_routed.sh" "$work/absent.def" "$cases/netlist_two.v" 2>&1); code=$?
if [ "$code" -eq 2 ]; then
    report PASS "routed check refuses a missing DEF"
else
    report FAIL "routed check refuses a missing DEF (exit $code)"
fi

echo "DONE block $count"
