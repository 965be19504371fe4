* Second and third stages with damping
.subckt fescue_stage23 VDD VSS N1 OUT NB

* Node levels are typical, from the op_point bench at tt on the extracted core.

* second stage, non-inverting
* N1 sits one Vgs of XM11 and XM17 above ground. At 0.42 V, about 75 mV above the mirror's
* C1, the common-mode current of the folded branches nulls at N1 at every corner (cm_50hz).
XM11 D11 N1 VSS VSS sg13_lv_nmos w=2u l=10u $ 1.5 uA, W sets N1 near 0.42 V (0.417 V at tt)
XM12 D11 D11 VDD VDD sg13_lv_pmos w=3u l=4u $ mirror input, long L for output resistance at N2, D11 at 0.63 V
XM13 N2 D11 VDD VDD sg13_lv_pmos w=3u l=4u $ mirror output, 1:1
XM14 N2 NB VSS VSS sg13_lv_nmos w=6u l=4u ng=6 $ 1.5 uA load, six 1 um fingers

* passive damping
XRA N2 NA VSS rppd w=0.5u l=300u $ Ra near 150 kOhm, the largest 20 dB gain margin in make damping
XCA NA VSS cap_cmim w=30u l=30u $ Ca near 1.35 pF, gain margin within 0.5 dB of the largest Ca in make damping

* third stage, inverting
XM15 OUT N2 VDD VDD sg13_lv_pmos w=16u l=1u ng=2 $ 8 uA, gm3 near 120 uS for the 2 pF load, holds N2 at 0.74 V
XM16 OUT NB VSS VSS sg13_lv_nmos w=16u l=4u ng=16 $ 4 uA sink, sixteen 1 um fingers, OUT rests at VREF (0.60 V)

* feedforward
XM17 OUT N1 VSS VSS sg13_lv_nmos w=5.4u l=10u $ gmf, 4 uA at the density of XM11, so gmf is 2.7 gm2

.ends fescue_stage23
