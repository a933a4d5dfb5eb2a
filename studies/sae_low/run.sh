#!/bin/bash
# Minimum SAE-low time: offset shift of the decision after a read of opposite data and after a write, on the extracted netlist.
# Run from the project's root: bash studies/sae_low/run.sh (JOBS sets the runs side by side, default 2)
set -euo pipefail
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
jobs=${JOBS:-2}
times=${TIMES:-0.4n,0.6n,0.8n,1n,1.1n,1.2n,1.3n,1.4n,1.5n,1.7n,2n,2.5n}

# VIEWS
# VARIANT=NAME runs on the views that `make views VARIANT=NAME` built in
# build/variants/NAME, and its table stays beside the runs
variant=${VARIANT:-}
if [ -n "$variant" ]; then
  views=build/variants/$variant
  out=$views/studies/sae_low
  results=$out/results.md
  define=(-D "variant=variants/$variant")
else
  views=build
  out=build/studies/sae_low
  results=studies/sae_low/results.md
  define=()
fi
rm -rf $out
mkdir -p $out

# SOURCE
# The commit is taken as the runs start, since later edits do not reach them
commit=$(git rev-parse --short HEAD)
git diff --quiet HEAD -- . || commit="$commit with changes"
[ -z "$variant" ] || commit="$commit, sizes variant $variant"

# The views are the ones that `make views` last built, and no run here rebuilds
# them, so that other studies may run beside this one
for view in gds/senseamp.gds netlist/senseamp.spice; do
  test -s $views/$view || { echo "no $views/$view, run make views${variant:+ VARIANT=$variant} first" >&2; exit 1; }
done

# RUNS
# Every run prints its figures or the sim fails, so a missing run stops here
for corner in tt ss_cold ff_hot; do
  signoff sim -j $jobs --out $out/$corner studies/sae_low/recovery.toml recovery "${define[@]}" \
    --corner $corner --at tlow=$times > $out/$corner.txt 2>&1 \
    || { tail -20 $out/$corner.txt; echo "the $corner runs failed, see $out/$corner.txt" >&2; exit 1; }
done

# TABLE
python3 studies/sae_low/table.py $out "$commit" > $results
cat $results
