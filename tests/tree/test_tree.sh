#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_tree.sh  files that runs leave in the work tree
# ----------------------------------------------------------------------------
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
count=0

# ngspice writes its model-check logs (bsim4v5.out and the like) into the
# folder it runs from, which must be a run folder under build/
strays=$(cd "$root" && find . \( -path ./build -o -path ./.git \) -prune -o -name '*.out' -print)
count=$((count + 1))
if [ -z "$strays" ]; then
    echo "PASS tree: no ngspice model-check log outside build/"
else
    echo "FAIL tree: ngspice model-check logs outside build/ ($(echo $strays | tr '\n' ' '))"
fi

echo "DONE tree $count"
