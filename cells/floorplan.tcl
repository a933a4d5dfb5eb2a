# Bitcell pitches in um, from docs/floorplan.md
set column_pitch_um 3.42
set row_pitch_um 1.18
