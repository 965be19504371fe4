* Folded-cascode first stage
.subckt fescue_stage1 VDD VSS INP INN N1 NB PB PCAS

* Node levels are typical, from the op_point bench at tt on the extracted core.

* tail
XM0 TAIL NB VSS VSS sg13_lv_nmos w=48u l=4u ng=48 $ 12 uA, 48 fingers of the bias diode's 1 um, TAIL at 0.29 V

* input pair
* Each side is twelve separate units, because the model draws its length mismatch once per
* instance. The gate capacitance then matches to 0.1 %, and its mismatch no longer turns the
* 50 Hz common mode at the virtual grounds into a differential error.
XM1A F1 INN TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ thick oxide, 3000 um2 a side for flicker, deep weak inversion at 6 uA, sets TAIL 0.55 V under XN
XM1B F1 INN TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INN side
XM1C F1 INN TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INN side
XM1D F1 INN TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INN side
XM1E F1 INN TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INN side
XM1F F1 INN TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INN side
XM1G F1 INN TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INN side
XM1H F1 INN TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INN side
XM1I F1 INN TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INN side
XM1J F1 INN TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INN side
XM1K F1 INN TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INN side
XM1L F1 INN TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INN side
XM2A F2 INP TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ INP on the output side so that OUT follows INP
XM2B F2 INP TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INP side
XM2C F2 INP TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INP side
XM2D F2 INP TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INP side
XM2E F2 INP TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INP side
XM2F F2 INP TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INP side
XM2G F2 INP TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INP side
XM2H F2 INP TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INP side
XM2I F2 INP TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INP side
XM2J F2 INP TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INP side
XM2K F2 INP TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INP side
XM2L F2 INP TAIL VSS sg13_hv_nmos w=250u l=1u ng=25 $ unit of the INP side

* folded current sources
* Three devices in series act as one of L=30u, beyond the model's 10 um, because a source's
* flicker current at a fixed current and overdrive falls only as 1/L2.
XM3A F1 PB S3A VDD sg13_lv_pmos w=135u l=10u ng=18 $ 9 uA, 7.5 um fingers like the PB master
XM3B S3A PB S3B VDD sg13_lv_pmos w=135u l=10u ng=18 $ middle of the stack
XM3C S3B PB VDD VDD sg13_lv_pmos w=135u l=10u ng=18 $ top of the stack
XM4A F2 PB S4A VDD sg13_lv_pmos w=135u l=10u ng=18 $ matched to the XM3 stack
XM4B S4A PB S4B VDD sg13_lv_pmos w=135u l=10u ng=18 $ matched to the XM3 stack
XM4C S4B PB VDD VDD sg13_lv_pmos w=135u l=10u ng=18 $ matched to the XM3 stack

* folded cascodes
XM5 C1 PCAS F1 VDD sg13_lv_pmos w=12u l=2u ng=2 $ 3 uA, L=2u keeps its own flicker small, F1 and F2 at 0.81 V
XM6 N1 PCAS F2 VDD sg13_lv_pmos w=12u l=2u ng=2 $ 3 uA, matched to XM5

* mirror load
* The mirror has no cascode. With cascodes on both sides the two output resistances at N1
* match, and about a third of any current common to both sides (tail, PB, PCAS) reached N1,
* so bias noise showed at the input. A plain mirror keeps that share near 2 %.
XM7A C1 C1 S7 VSS sg13_lv_nmos w=15u l=10u ng=2 $ 3 uA, two in series act as L=20u for flicker, C1 at 0.34 V
XM7B S7 C1 VSS VSS sg13_lv_nmos w=15u l=10u ng=2 $ lower half of the input stack
XM8A N1 C1 S8 VSS sg13_lv_nmos w=15u l=10u ng=2 $ matched to the XM7 stack
XM8B S8 C1 VSS VSS sg13_lv_nmos w=15u l=10u ng=2 $ matched to the XM7 stack

.ends fescue_stage1
