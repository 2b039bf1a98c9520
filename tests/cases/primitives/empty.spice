* empty: a netlist that holds no cell
