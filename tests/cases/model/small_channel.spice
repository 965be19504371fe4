* Small two-level netlist
.subckt half A MID
XM1 MID A 0 0 sg13_hv_nmos w=10u l=1u ng=1
.ends half

.subckt top A B VSS
XHALF A MID half
XC1 A MID cap_cmim w=11.5u l=11.5u $ input unit
XC2 A MID cap_cmim w=11.5u l=11.5u
+ $ continued line
XC3 B MID cap_cmim w=11.5u l=11.5u
CW MID VSS 5f
.ends top
