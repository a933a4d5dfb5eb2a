#!/bin/bash
# Minimum SAE-low time: offset shift of the decision after a read of opposite data and after a write, on the extracted netlist.
# Run from the project's root: bash studies/sae_low/run.sh (JOBS sets the runs side by side, default 2)
set -euo pipefail
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
jobs=${JOBS:-2}
out=build/studies/sae_low
times=${TIMES:-0.4n,0.6n,0.8n,1n,1.1n,1.2n,1.3n,1.4n,1.5n,1.7n,2n,2.5n}
rm -rf $out
mkdir -p $out

# SOURCE
# The commit is taken as the runs start, since later edits do not reach them
commit=$(git rev-parse --short HEAD)
git diff --quiet HEAD -- . || commit="$commit with changes"

# The layout is the one that `make layout` last built, and no run here rebuilds it,
# so that other studies may run beside this one
test -s build/gds/senseamp.gds || { echo "no build/gds/senseamp.gds, run make layout first" >&2; exit 1; }

# RUNS
# Every run prints its figures or the sim fails, so a missing run stops here
for corner in tt ss_cold ff_hot; do
  signoff sim -j $jobs --out $out/$corner studies/sae_low/recovery.toml recovery \
    --corner $corner --at tlow=$times > $out/$corner.txt 2>&1 \
    || { tail -20 $out/$corner.txt; echo "the $corner runs failed, see $out/$corner.txt" >&2; exit 1; }
done

# TABLE
python3 studies/sae_low/table.py $out "$commit" > studies/sae_low/results.md
cat studies/sae_low/results.md
