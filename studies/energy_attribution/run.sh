#!/bin/bash
# Energy attribution: the decide bench at tt on the extracted netlist, with each group's wiring removed and with X and Y's scaled.
# Run from the project's root: bash studies/energy_attribution/run.sh (JOBS sets the runs side by side, default 2)
set -euo pipefail
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
jobs=${JOBS:-2}
study=studies/energy_attribution
out=build/studies/energy_attribution
extracted=build/extracted/senseamp.spice
rm -rf $out
mkdir -p $out/netlists $out/runs

# SOURCE
# The bench is read as it stands now, and must stand so until the runs end
commit=$(git rev-parse --short HEAD)
if [ -n "$(git status --porcelain)" ]; then state=dirty; else state=clean; fi
echo "$commit $state" > $out/commit.txt
cp benches/senseamp/decide.sp $out/decide.sp

# NETLISTS
# A variant is the nets of a group joined by _ and the factor of their wiring
signoff extract signoff/senseamp.toml
bin/taysize wiring $extracted --out $study/wiring.md
variants="x_y_0 x_y_0.5 x_y_1 x_y_2 ln_rn_0 sae_0 q_qb_0 inp_inn_0"
for variant in $variants; do
  nets=${variant%_*}
  bin/taysize wiring $extracted --scale ${nets//_/,}=${variant##*_} --out $out/netlists/$variant.spice
  bin/taysize wiring $out/netlists/$variant.spice --out $out/netlists/$variant.md
done

# RUNS
# signoff sim exits 1 when a row is missed, so the values that it writes decide
simulate() {
  if [ $1 = signoff ]; then
    signoff sim -j 1 signoff/senseamp.toml decide --corner tt --out $out/runs/$1
  else
    signoff sim -j 1 $study/senseamp.toml decide --corner tt -D wiring=$1 --out $out/runs/$1
  fi > $out/runs/$1.txt 2>&1 || true
}
start=$SECONDS
running=0
for variant in signoff $variants; do
  simulate $variant &
  running=$((running + 1))
  if [ $running -ge $jobs ]; then
    wait -n
    running=$((running - 1))
  fi
done
wait
printf 'seconds %d\nruns %d\njobs %d\ncores %d\n' $((SECONDS - start)) $(echo signoff $variants | wc -w) $jobs $(nproc) > $out/timing.txt

cmp -s benches/senseamp/decide.sp $out/decide.sp \
  || { echo "benches/senseamp/decide.sp changed while the study ran, run it again" >&2; exit 1; }

# TABLE
python3 $study/table.py
