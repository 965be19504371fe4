* channel with a thin-oxide reset switch on XP
.subckt fescue_channel VDD VSS INP INN VREF RANGE SETTLE OUT
XCINP INP XP cap_cmim w=70u l=70u
XCINN INN XN cap_cmim w=70u l=70u
XCPAR XP VSS cparasitic c=20f
XM1 D1 XP TAIL VSS sg13_hv_nmos w=2000u l=1u ng=200
XM2 D2 XN TAIL VSS sg13_hv_nmos w=2000u l=1u ng=200
XMTAIL TAIL VREF VSS VSS sg13_hv_nmos w=10u l=2u
XMR1 XN SETTLE VREF VDD sg13_hv_pmos w=0.5u l=0.5u
* reset switch built with the wrong oxide
XMR2 XP SETTLE VREF VDD sg13_lv_pmos w=0.5u l=0.5u
XOUT VDD VSS D1 D2 OUT output_stage
.ends fescue_channel

.subckt output_stage VDD VSS A B OUT
XM1 OUT A VSS VSS sg13_lv_nmos w=4u l=1u
XM2 OUT B VDD VDD sg13_lv_pmos w=8u l=1u
.ends output_stage
