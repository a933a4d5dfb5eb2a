#!/bin/bash
# First cut at schematic level: the sense amplifier's rows with the first-cut sizes and with the committed sizes.
# Run from the project's root: bash studies/firstcut/run.sh (JOBS sets the runs side by side, default 2)
set -euo pipefail
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2
jobs=${JOBS:-2}
out=build/studies/firstcut
rm -rf $out
mkdir -p $out

bin/taysize firstcut senseamp > $out/firstcut.txt

# COPIES
# Each copy holds the project's files as they are now, tracked or not, and
# builds its own netlist, so the checkout's build is left alone.
for variant in committed firstcut; do
  mkdir -p $out/$variant
  git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t $out/$variant
done
cp build/firstcut/senseamp.sizes $out/firstcut/cells/senseamp/senseamp.sizes

# RUNS
# signoff sim exits 1 when a row is missed, so the rows that it prints decide
for variant in committed firstcut; do
  (cd $out/$variant && make schematic > schematic.txt 2>&1) \
    || { echo "the $variant netlist failed, see $out/$variant/schematic.txt" >&2; exit 1; }
  (cd $out/$variant && signoff sim -j $jobs signoff/senseamp.toml decide offset standby --schematic > sim.txt 2>&1) || true
done

# TABLE
python3 studies/firstcut/table.py > studies/firstcut/results.md
cat studies/firstcut/results.md
