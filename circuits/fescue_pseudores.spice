* Pseudo-resistor with settle switch
.subckt fescue_pseudores VDD VSS A B SETTLE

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
XMS A GATE B B sg13_hv_pmos w=0.3u l=6u ng=1 $ minimum W*L that still gives about 2 MOhm at tt

* Switch driver
XMDN GATE SETTLE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum size, one small gate load
XMDP GATE SETTLE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum size, one small gate load
.ends fescue_pseudores
