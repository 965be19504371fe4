* Folded-cascode first stage
.subckt fescue_stage1 VDD VSS INP INN N1 NB PB PCAS

* tail
XM0 TAIL NB VSS VSS sg13_lv_nmos w=24u l=4u ng=24 $ 12 uA, 24 fingers of the bias diode's 1 um, Vds 0.23 V at ss_cold

* input pair
XM1 F1 INN TAIL VSS sg13_hv_nmos w=2000u l=1u ng=200 $ thick oxide, 2000 um2 for flicker, deep weak inversion at 6 uA
XM2 F2 INP TAIL VSS sg13_hv_nmos w=2000u l=1u ng=200 $ INP on the output side so that OUT follows INP

* folded current sources
XM3 F1 PB VDD VDD sg13_lv_pmos w=45u l=10u ng=18 $ 9 uA, L=10u because flicker current falls as 1/L2
XM4 F2 PB VDD VDD sg13_lv_pmos w=45u l=10u ng=18 $ 9 uA, matched to XM3

* folded cascodes
XM5 C1 PCAS F1 VDD sg13_lv_pmos w=12u l=2u $ 3 uA, L=2u keeps its own flicker small
XM6 N1 PCAS F2 VDD sg13_lv_pmos w=12u l=2u $ 3 uA, matched to XM5

* mirror load
* The mirror has no cascode. With cascodes on both sides the two output resistances at N1
* match, and about a third of any current common to both sides (tail, PB, PCAS) reached N1,
* so bias noise showed at the input. A plain mirror keeps that share near 2 %.
XM7 C1 C1 VSS VSS sg13_lv_nmos w=7.5u l=10u $ 3 uA, L=10u for flicker and mirror accuracy
XM8 N1 C1 VSS VSS sg13_lv_nmos w=7.5u l=10u $ matched to XM7

.ends fescue_stage1
