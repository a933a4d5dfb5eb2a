set tile(cell) pair
set tile(column_ports) {BL
