* bias cell cut short
.subckt tail_bias VDD VSS VREF
XM1 VREF VREF VSS VSS sg13_hv_nmos w=10u l=2u
