* Capacitor with a value that is not a number
.subckt top A B VSS
CW A VSS five
.ends top
