#!/bin/bash
# Offset budget: a 10 mV gate shift on each device of the left half and the tail, offset bench at tt and ff_hot on the extracted netlist.
# Run from the project's root: bash studies/offset_budget/run.sh (JOBS sets the runs side by side, default 3)
set -euo pipefail
jobs=${JOBS:-3}
study=studies/offset_budget
out=build/studies/offset_budget
corners="tt ff_hot"
devices="MNIN_L MNLAT_L MPLAT_L MPRST_L MPRSTX_L MPISO_L MNCAP_L MNOUT_L MPOUT_L MNTAIL"
shift_mv=10
source studies/views.sh
rm -rf $out
mkdir -p $out/runs

# SOURCE
commit=$(source_commit)

# VIEWS
extracted_views $out

# CORNER DECKS
# signoff writes each corner's deck with the kit's corner models, supply and
# temperature, and its own runs are the unshifted reference
signoff sim -j 2 signoff/senseamp.toml offset --corner ${corners// /,} --samples 0 --out $out/signoff \
  > $out/signoff.txt 2>&1 || { tail -20 $out/signoff.txt; fail "signoff sim failed, see $out/signoff.txt"; }
cmp -s $extracted $out/signoff/netlists/senseamp.spice || fail "signoff simulated another netlist than $extracted"

# PLANTING
# signoff refuses a netlist with a source in it as an extraction, so the runs
# take its deck and a planted copy of the netlist to ngspice directly
for corner in $corners; do
  deck=$out/signoff/spec/offset/$corner/run.sp
  [ "$(grep -c '^\.include cells\.spice$' $deck)" = 1 ] || fail "$deck does not include cells.spice once"
  for device in unshifted $devices; do
    folder=$out/runs/$corner/$device
    mkdir -p $folder
    cp $deck $out/signoff/spice/.spiceinit $folder/
    if [ $device = unshifted ]; then
      cp $extracted $folder/cells.spice
    else
      python3 $study/plant.py $schematic $extracted $device $shift_mv $folder/cells.spice > $folder/planted.txt
    fi
  done
done

# RUNS
# A run that prints no offset fails in the table
simulate() {
  (cd $1 && ngspice -b run.sp > run.log 2>&1) || true
}
running=0
for corner in $corners; do
  for device in unshifted $devices; do
    simulate $out/runs/$corner/$device &
    running=$((running + 1))
    if [ $running -ge $jobs ]; then
      wait -n
      running=$((running - 1))
    fi
  done
done
wait

# TABLE
python3 $study/table.py $out "$commit" "${corners// /,}" "${devices// /,}" $study
