* Three-stage amplifier core
.subckt fescue_amp VDD VSS INP INN OUT IBIAS

* bias branches
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=4 $ input diode for 1 uA, 1 um fingers like every NMOS source, 0.25 uA a finger
XMB1 PB IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=2 $ 0.5 uA into the PMOS master
XMB2A PB PB SBA VDD sg13_lv_pmos w=7.5u l=10u ng=1 $ PMOS master, a stack of three like the folded sources
XMB2B SBA PB SBB VDD sg13_lv_pmos w=7.5u l=10u ng=1 $ middle of the master stack
XMB2C SBB PB VDD VDD sg13_lv_pmos w=7.5u l=10u ng=1 $ top of the master stack
XMB3 PCAS IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=2 $ 0.5 uA into the cascode bias
XMB4 PCAS PCAS VDD VDD sg13_lv_pmos w=0.3u l=10u $ low W/L sets PCAS at 0.29 V (0.21 V at ss_cold, 0.34 V at ff_hot), so the folded sources keep 0.32 V or more

* stages
XS1 VDD VSS INP INN N1 IBIAS PB PCAS fescue_stage1
XS23 VDD VSS N1 OUT IBIAS fescue_stage23

* compensation
XCCA N1 OUT cap_cmim w=56.6u l=56.6u $ Cc near 9.6 pF in two squares, GBW gm1/Cc near 3 MHz; top plate on N1
XCCB N1 OUT cap_cmim w=56.6u l=56.6u $ one MIM device may not exceed 5625 um2

.ends fescue_amp
