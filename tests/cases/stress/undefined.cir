stress netlist naming a subcircuit that is not defined
Xdut a b c nosuch
.end
