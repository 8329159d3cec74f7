* Netlist of the deck tests without a subcircuit
r1 top 0 1k
