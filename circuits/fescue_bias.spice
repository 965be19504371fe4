* Constant-gm bias
.subckt fescue_bias VDD VSS IBIAS PBIAS

* NMOS pair, ratio 8
XM1 NG NG VSS VSS sg13_lv_nmos w=10u l=2u $ unit device, weak inversion at 0.5 uA
XM2A PBIAS NG SRC VSS sg13_lv_nmos w=10u l=2u $ eight units for K=8
XM2B PBIAS NG SRC VSS sg13_lv_nmos w=10u l=2u $ eight units for K=8
XM2C PBIAS NG SRC VSS sg13_lv_nmos w=10u l=2u $ eight units for K=8
XM2D PBIAS NG SRC VSS sg13_lv_nmos w=10u l=2u $ eight units for K=8
XM2E PBIAS NG SRC VSS sg13_lv_nmos w=10u l=2u $ eight units for K=8
XM2F PBIAS NG SRC VSS sg13_lv_nmos w=10u l=2u $ eight units for K=8
XM2G PBIAS NG SRC VSS sg13_lv_nmos w=10u l=2u $ eight units for K=8
XM2H PBIAS NG SRC VSS sg13_lv_nmos w=10u l=2u $ eight units for K=8

* Source resistor
XR1 SRC VSS VSS rppd w=0.5u l=27.7u b=9 $ about 140k, sets 0.5 uA per branch

* PMOS mirror
XM3 PBIAS PBIAS VDD VDD sg13_lv_pmos w=5u l=10u ng=10 $ 0.5 um fingers match the 0.5u PBIAS users, 5 um per 0.5 uA
XM4 NG PBIAS VDD VDD sg13_lv_pmos w=5u l=10u ng=10 $ 0.5 um fingers match the 0.5u PBIAS users, 5 um per 0.5 uA

* Output source
XM5A IBIAS PBIAS VDD VDD sg13_lv_pmos w=5u l=10u ng=10 $ two mirror units for 1 uA
XM5B IBIAS PBIAS VDD VDD sg13_lv_pmos w=5u l=10u ng=10 $ two mirror units for 1 uA

* Start-up sensor
XMS1 SENSE NG VSS VSS sg13_lv_nmos w=10u l=2u $ copy of XM1, sinks 0.5 uA, well above the pull-up
XMU1 SENSE VSS U1 VDD sg13_lv_pmos w=0.15u l=10u $ eight in series keep the pull-up near 70 nA
XMU2 U1 VSS U2 VDD sg13_lv_pmos w=0.15u l=10u $ eight in series keep the pull-up near 70 nA
XMU3 U2 VSS U3 VDD sg13_lv_pmos w=0.15u l=10u $ eight in series keep the pull-up near 70 nA
XMU4 U3 VSS U4 VDD sg13_lv_pmos w=0.15u l=10u $ eight in series keep the pull-up near 70 nA
XMU5 U4 VSS U5 VDD sg13_lv_pmos w=0.15u l=10u $ eight in series keep the pull-up near 70 nA
XMU6 U5 VSS U6 VDD sg13_lv_pmos w=0.15u l=10u $ eight in series keep the pull-up near 70 nA
XMU7 U6 VSS U7 VDD sg13_lv_pmos w=0.15u l=10u $ eight in series keep the pull-up near 70 nA
XMU8 U7 VSS VDD VDD sg13_lv_pmos w=0.15u l=10u $ eight in series keep the pull-up near 70 nA

* Start-up injector
XMST VDD SENSE NG VSS sg13_lv_nmos w=1u l=1u $ charges NG while the loop is off, gate below source once it runs

.ends fescue_bias
