* channel with a thin-oxide sense gate on XN
.subckt fescue_channel VDD VSS INP INN VREF RANGE SETTLE OUT
* input coupling
XCINP INP XP cap_cmim w=70u l=70u
XCINN INN XN cap_cmim
+ w=70u l=70u $ second half of the pair
* input pair
XM1 D1 XP TAIL VSS sg13_hv_nmos w=2000u l=1u ng=200
XM2 D2 XN TAIL VSS sg13_hv_nmos w=2000u l=1u ng=200 ; matched to XM1
XMTAIL TAIL VREF VSS VSS sg13_hv_nmos w=10u l=2u
XLOAD VDD D1 D2 OUT VSS pair_load
XBUF VDD VSS XN SETTLE sense_buf
.ends fescue_channel
