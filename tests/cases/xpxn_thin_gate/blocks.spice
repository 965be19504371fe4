* load and sense buffer
.SUBCKT pair_load VDD D1 D2 OUT VSS
XM3 D1 D1 VDD VDD sg13_hv_pmos w=20u l=2u
XM4 D2 D1 VDD VDD sg13_hv_pmos w=20u l=2u
XM5 OUT D2 VSS VSS sg13_lv_nmos w=4u l=1u
.ENDS

.subckt sense_buf VDD VSS IN EN
XM1 MID IN VSS VSS sg13_lv_nmos w=1u l=0.5u
XM2 MID EN VDD VDD sg13_lv_pmos w=1u l=0.5u
.ends sense_buf
