* Recording channel
.subckt fescue_channel VDD VSS INP INN VREF RANGE SETTLE OUT

* bias
XB VDD VSS IBIAS PBIAS fescue_bias

* amplifier
XA VDD VSS XP XN OUT IBIAS fescue_amp

* input and feedback arrays
XC VDD VSS INP INN XP XN OUT VREF RANGE SETTLE fescue_caparray

* DC path of the virtual grounds
XRP VDD VSS XP VCMP SETTLE fescue_pseudores
XRN VDD VSS XN VCMN SETTLE fescue_pseudores
XS VDD VSS PBIAS VREF OUT VCMP VCMN fescue_cmshift

.ends fescue_channel
