set tile(cell) pair
set tile(rows) 2
set tile(column_ports) {BL}
set tile(row_ports) {WL}
