# The 4x4 tile of bitcells, read by its netlist writer and its layout script
set tile(cell) bitcell
set tile(rows) 4
set tile(columns) 4
# the cell's ports numbered by column and by row; the others are common
set tile(column_ports) {BL BLB}
set tile(row_ports) {WL}
