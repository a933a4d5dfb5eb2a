#!/bin/bash
# Enable transition: kickback of the decide bench against the SAE transition time at the fast corners, on the extracted netlist.
# Run from the project's root: bash studies/sae_transition/run.sh (JOBS sets the runs side by side, default 2)
set -euo pipefail
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
jobs=${JOBS:-2}
out=build/studies/sae_transition
edges=${EDGES:-50p,75p,100p,125p,150p,200p,250p,300p}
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
# signoff sim exits 1 when a row is missed, so the run logs decide
signoff sim -j $jobs --out $out/runs signoff/senseamp.toml decide \
  --corner ff_cold,ff_hot --at tedge=$edges > $out/sim.txt 2>&1 || true

# TABLE
python3 studies/sae_transition/table.py $out/runs "$commit" > studies/sae_transition/results.md
cat studies/sae_transition/results.md
