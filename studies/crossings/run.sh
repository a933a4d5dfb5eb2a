#!/bin/bash
# Corner crossings: the decide, standby, input and nominal offset benches on the extracted netlist at every crossing of the locked corners' processes, supplies and temperatures.
# Run from the project's root: bash studies/crossings/run.sh (JOBS sets the runs side by side, default 3)
set -euo pipefail
study=studies/crossings
out=build/studies/crossings
jobs=${JOBS:-3}
benches="decide standby input offset"
source studies/views.sh
rm -rf $out
mkdir -p $out

# SOURCE
commit=$(source_commit)
echo "$commit" > $out/commit.txt

# VIEWS
start=$SECONDS
extracted_views $out

# RUNS
# A named corner brings its process's models, and --at sets the supply and the
# temperature in place of its own, so tt, ss_cold and ff_cold stand for the
# processes. The locked corners run as signoff names them, for the comparison.
# signoff sim exits 1 when a row is missed, so the files that it writes decide.
simulate() {
  local name=$1
  shift
  local status=0
  signoff sim -j $jobs --samples 0 --out $out/$name signoff/senseamp.toml $benches "$@" > $out/$name.txt 2>&1 \
    || status=$?
  [ $status -le 1 ] || { tail -20 $out/$name.txt; fail "signoff sim exited with $status, see $out/$name.txt"; }
  [ -f $out/$name/netlists/senseamp.spice ] && cmp -s $extracted $out/$name/netlists/senseamp.spice \
    || fail "the $name run simulated another netlist than $extracted, see $out/$name.txt"
}
simulate corners --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
simulate crossings --corner tt,ss_cold,ff_cold --at vdd=1.08,1.2,1.32 --at temp=-40,27,85
printf 'seconds %d\njobs %d\ncores %d\n' $((SECONDS - start)) $jobs $(nproc) > $out/timing.txt

# TABLE
python3 $study/table.py $out $study
