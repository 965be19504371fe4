* Pseudo-resistor with settle switch
.subckt fescue_pseudores VDD VSS A B SETTLE HOLD IBIAS

* Back-to-back MOS-bipolar stacks
* Each element has gate and drain on its outer node and source and n-well on its inner node.
* For either sign of A - B one element of a pair conducts as a MOS diode and the other
* through its drain-well junction, so the stack restores any DC offset of A. No well is tied
* to A; the small well leakage of NA splits between A and MID.
XMA1 A A NA NA sg13_hv_pmos w=0.3u l=10u ng=1 $ minimum W, maximum L, two in series for TOhm at ff_hot
XMA2 NA NA MID MID sg13_hv_pmos w=0.3u l=10u ng=1 $ second element of the A-side stack
XMB2 NB NB MID MID sg13_hv_pmos w=0.3u l=10u ng=1 $ mirror of the A-side stack
XMB1 B B NB NB sg13_hv_pmos w=0.3u l=10u ng=1 $ mirror of the A-side stack

* Settle switch
* Its gate sits at VSS while SETTLE is high, at the replica's gate WG while HOLD stays high
* after SETTLE falls, and at VDD once HOLD falls.
XMS A GATE B B sg13_hv_pmos w=0.3u l=6u ng=1 $ minimum W*L that still gives about 2 MOhm at tt

* Weak hold replica
* With its gate at WG the switch carries 1/K of the replica's current at saturation, so in
* weak inversion its conductance near A = B is I/(K Vt).
XMR WG WG B B sg13_hv_pmos w=7.2u l=6u ng=24 $ K = 24 fingers of the switch's own width and length
XMK1 WG IBIAS K1 VSS sg13_lv_nmos w=0.15u l=30u ng=1 $ five in series take about 2 nA, a few % of the shifter's 50 nA
XMK2 K1 IBIAS K2 VSS sg13_lv_nmos w=0.15u l=30u ng=1 $ five in series take about 2 nA
XMK3 K2 IBIAS K3 VSS sg13_lv_nmos w=0.15u l=30u ng=1 $ five in series take about 2 nA
XMK4 K3 IBIAS K4 VSS sg13_lv_nmos w=0.15u l=30u ng=1 $ five in series take about 2 nA
XMK5 K4 IBIAS K5 VSS sg13_lv_nmos w=0.15u l=30u ng=1 $ five in series take about 2 nA
XMKE K5 HOLD VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 $ replica current only while HOLD is high; thick oxide, whose higher threshold leaks little when off

* Switch driver
* Break before make: the pull-up and pull-down have thick-oxide thresholds, and SETTLEB's
* inverter switches low, so the pass gates to WG do not conduct while GATE is tied to a rail.
* With thin-oxide drivers both conducted during a SETTLE or HOLD edge and pulled WG, the
* replica's weak node on about 2 nA, toward VSS or VDD.
XMDN GATE SETTLE VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 $ thick oxide: off before SETTLEB turns the pass on
XMDP GATE HOLD VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 $ thick oxide: on only after HOLD has turned the pass off
XMWN SETTLEB SETTLE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ strong pull-down, so the inverter switches low
XMWP SETTLEB SETTLE VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 $ weak pull-up: SETTLEB rises only once SETTLE is well down
XMPW GATE SETTLEB PW VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ passes WG to the gate once SETTLE falls
XMPH PW HOLD WG VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ and only while HOLD is high, so VDD never reaches the replica's drain junction
.ends fescue_pseudores
