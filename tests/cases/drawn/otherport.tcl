set tile(cell) pair
set tile(rows) 2
set tile(columns) 2
set tile(column_ports) {BLB}
set tile(row_ports) {WL}
