* channel that calls a cell nobody defines
.subckt fescue_channel VDD VSS INP INN VREF RANGE SETTLE OUT
XCINP INP XP cap_cmim w=70u l=70u
XCINN INN XN cap_cmim w=70u l=70u
XM1 D1 XP TAIL VSS sg13_hv_nmos w=2000u l=1u ng=200
XM2 D2 XN TAIL VSS sg13_hv_nmos w=2000u l=1u ng=200
XAMP VDD VSS D1 D2 OUT ghost_amp
.ends fescue_channel
