#!/bin/bash
# Energy budget: the decide bench at tt on the extracted netlist, with a probe in series with every terminal on VDD and SAE.
# Run from the project's root: bash studies/energy_budget/run.sh (two signoff runs side by side, one core each)
set -euo pipefail
study=studies/energy_budget
out=build/studies/energy_budget
source studies/views.sh
rm -rf $out
mkdir -p $out/runs

# SOURCE
# The decks are read as they stand now, and must stand so until the runs end
commit=$(source_commit)
echo "$commit" > $out/commit.txt
cp benches/senseamp/decide.sp $out/bench.sp
cp $study/decide.sp $out/study.sp

# VIEWS
start=$SECONDS
extracted_views $out
cp $schematic $out/schematic.spice
bin/taysize wiring $extracted --out $out/wiring.md

# RUNS
# The study's bench probes the netlist inside its command, and signoff's own
# decide bench on the same netlist is the reference. signoff sim exits 1 when
# a row is missed, so the files that each run writes decide.
signoff sim -j 1 $study/senseamp.toml budget --corner tt --out $out/runs/budget > $out/runs/budget.txt 2>&1 &
budget=$!
signoff sim -j 1 signoff/senseamp.toml decide --corner tt --out $out/runs/decide > $out/runs/decide.txt 2>&1 &
decide=$!
wait $budget || true
wait $decide || true
printf 'seconds %d\nruns 2\njobs 2\ncores %d\n' $((SECONDS - start)) $(nproc) > $out/timing.txt
# signoff writes its own comment over a netlist that the configuration names
[ -f $out/runs/budget/netlists/senseamp.spice ] \
  && cmp -s <(grep -v '^\*' $extracted) <(grep -v '^\*' $out/runs/budget/netlists/senseamp.spice) \
  || fail "the study's run simulated another netlist than $extracted, see $out/runs/budget.txt"

cmp -s benches/senseamp/decide.sp $out/bench.sp && cmp -s $study/decide.sp $out/study.sp \
  || fail "a decide deck changed while the study ran, run it again"

# TABLE
python3 $study/table.py $out $study
