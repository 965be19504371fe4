* SETTLE release timing
.subckt fescue_release VDD VSS PBIAS SETTLE SSN HOLD

* Range units delay
* SSN follows SETTLE up at once and falls about 10 us after it, so the range units return to
* VREF only once the settle switches have left their strong state.
XMSD C1 SETTLE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ discharges the timing node while SETTLE is high
XMSS C1 SETTLE S1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ lets the source charge the node once SETTLE falls
XMSI S1 PBIAS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ about 15 nA from the bias mirror
XCSC VDD C1 cap_cmim w=13u l=13u $ about 0.25 pF; MIM, linear and leak-free; with a PMOS capacitor here the supply bench stopped as SSN fell in 10 of 30 runs, with MIM in 1
XMSA1 A1 C1 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 $ long devices keep the slow crossing's crowbar current low
XMSA2 A1 C1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 $ long devices keep the slow crossing's crowbar current low
XMSB1 A2 A1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ squares the edge
XMSB2 A2 A1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ squares the edge
XMSO1 SSN A2 VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 $ long for a slow edge; a picosecond edge stalled trap at VREF in 2 of 20 release samples
XMSO2 SSN A2 VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 $ long, like the PMOS

* Weak hold timer
* HOLD follows SETTLE up at once and falls about 0.5 ms after it, which is eight time constants
* of the weak hold against one feedback unit.
XMHD C2 SETTLE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ discharges the timing node while SETTLE is high
XMHS C2 SETTLE H0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ lets the source charge the node once SETTLE falls
XMHI1 H0 PBIAS H1 VDD sg13_lv_pmos w=0.5u l=10u ng=1 $ sixteen in series of the PBIAS master's finger, about 3 nA
XMHI2 H1 PBIAS H2 VDD sg13_lv_pmos w=0.5u l=10u ng=1 $ sixteen in series of the PBIAS master's finger, about 3 nA
XMHI3 H2 PBIAS H3 VDD sg13_lv_pmos w=0.5u l=10u ng=1 $ sixteen in series of the PBIAS master's finger, about 3 nA
XMHI4 H3 PBIAS H4 VDD sg13_lv_pmos w=0.5u l=10u ng=1 $ sixteen in series of the PBIAS master's finger, about 3 nA
XMHI5 H4 PBIAS H5 VDD sg13_lv_pmos w=0.5u l=10u ng=1 $ sixteen in series of the PBIAS master's finger, about 3 nA
XMHI6 H5 PBIAS H6 VDD sg13_lv_pmos w=0.5u l=10u ng=1 $ sixteen in series of the PBIAS master's finger, about 3 nA
XMHI7 H6 PBIAS H7 VDD sg13_lv_pmos w=0.5u l=10u ng=1 $ sixteen in series of the PBIAS master's finger, about 3 nA
XMHI8 H7 PBIAS H8 VDD sg13_lv_pmos w=0.5u l=10u ng=1 $ sixteen in series of the PBIAS master's finger, about 3 nA
XMHI9 H8 PBIAS H9 VDD sg13_lv_pmos w=0.5u l=10u ng=1 $ sixteen in series of the PBIAS master's finger, about 3 nA
XMHI10 H9 PBIAS H10 VDD sg13_lv_pmos w=0.5u l=10u ng=1 $ sixteen in series of the PBIAS master's finger, about 3 nA
XMHI11 H10 PBIAS H11 VDD sg13_lv_pmos w=0.5u l=10u ng=1 $ sixteen in series of the PBIAS master's finger, about 3 nA
XMHI12 H11 PBIAS H12 VDD sg13_lv_pmos w=0.5u l=10u ng=1 $ sixteen in series of the PBIAS master's finger, about 3 nA
XMHI13 H12 PBIAS H13 VDD sg13_lv_pmos w=0.5u l=10u ng=1 $ sixteen in series of the PBIAS master's finger, about 3 nA
XMHI14 H13 PBIAS H14 VDD sg13_lv_pmos w=0.5u l=10u ng=1 $ sixteen in series of the PBIAS master's finger, about 3 nA
XMHI15 H14 PBIAS H15 VDD sg13_lv_pmos w=0.5u l=10u ng=1 $ sixteen in series of the PBIAS master's finger, about 3 nA
XMHI16 H15 PBIAS VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 $ sixteen in series of the PBIAS master's finger, about 3 nA
XCHC VDD C2 cap_cmim w=46u l=46u $ about 3.2 pF; MIM, since a thin-oxide gate of this area leaks nanoamperes and a MOS capacitor is not linear
XMHA1 B1 C2 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 $ long devices keep the slow crossing's crowbar current low
XMHA2 B1 C2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 $ long devices keep the slow crossing's crowbar current low
XMHB1 B2 B1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ squares the edge
XMHB2 B2 B1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ squares the edge
XMHO1 HOLD B2 VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 $ long for a slow edge, like SSN; a picosecond edge stalled gear at VREF at ff_hot
XMHO2 HOLD B2 VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 $ long, like the PMOS
.ends fescue_release
