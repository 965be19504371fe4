* Subcircuit without its end
.subckt top A B VSS
CW A VSS 5f
