#!/bin/bash
# Hold capacitor trade: delay at ss_cold, energy at tt and offset at ff_hot of the committed netlist with some devices changed, at schematic level.
# Run from the project's root: bash studies/hold_trade/run.sh (JOBS sets the Monte Carlo runs' cores, default 2)
set -euo pipefail
jobs=${JOBS:-2}
study=studies/hold_trade
out=build/studies/hold_trade
source studies/views.sh
rm -rf $out
mkdir -p $out

# SOURCE
commit=$(source_commit)

# VIEWS
make netlist > $out/netlist.log 2>&1 || { tail -20 $out/netlist.log; fail "make netlist failed, see $out/netlist.log"; }
cmp -s $schematic cells/senseamp/senseamp.spice || fail "$schematic is not the committed netlist"

# POINTS
# Each point's netlist lies where signoff's -D variant finds it
grep -v '^#' $study/points.txt | while read -r name changes; do
  [ -n "$name" ] || continue
  netlist=$out/points/$name/netlist/senseamp.spice
  mkdir -p $(dirname $netlist)
  cp $schematic $netlist
  for change in $changes; do
    IFS=: read -r instance width length fingers <<< "$change"
    grep -q "^X$instance " $netlist || fail "$name: no instance $instance in $schematic"
    sed -i "s/^\(X$instance .*\) w=[0-9.]*u l=[0-9.]*u ng=[0-9]*/\1 w=${width}u l=${length}u ng=${fingers}/" $netlist
    grep -q "^X$instance .* w=${width}u l=${length}u ng=${fingers} " $netlist || fail "$name: $instance was not changed"
  done

  # RUNS
  mkdir -p $out/runs/$name
  # signoff sim exits 1 when a row is missed, so the values decide
  for run in "decide ss_cold" "decide tt" "offset ff_hot"; do
    read -r bench corner <<< "$run"
    signoff sim -j $jobs --out $out/runs/$name/$bench.$corner signoff/senseamp.toml $bench --corner $corner \
      --schematic -D variant=studies/hold_trade/points/$name > $out/runs/$name/$bench.$corner.txt 2>&1 || true
  done
done

# TABLE
python3 $study/table.py $out "$commit" $study/points.txt > $study/results.md
cat $study/results.md
