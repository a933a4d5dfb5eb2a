* a netlist with nothing in it
