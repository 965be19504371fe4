* Recording channel
.subckt fescue_channel VDD VSS INP INN VREF RANGE SETTLE OUT

* bias
XB VDD VSS IBIAS PBIAS fescue_bias

* amplifier
XA VDD VSS XP XN OUT IBIAS fescue_amp

* input and feedback arrays
* The range units follow SSN, which falls after the settle switches have turned weak.
XC VDD VSS INP INN XP XN OUT VREF RANGE SSN fescue_caparray

* release of SETTLE
XT VDD VSS PBIAS SETTLE SSN HOLD fescue_release

* DC path of the virtual grounds
XRP VDD VSS XP VCMP SETTLE HOLD IBIAS fescue_pseudores
XRN VDD VSS XN VCMN SETTLE HOLD IBIAS fescue_pseudores
XS VDD VSS PBIAS VREF OUT VCMP VCMN fescue_cmshift

.ends fescue_channel
