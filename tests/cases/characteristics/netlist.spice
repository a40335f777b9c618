* a netlist that the run read
