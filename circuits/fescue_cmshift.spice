* Common-mode shifter
.subckt fescue_cmshift VDD VSS PBIAS VREF OUT VCMP VCMN

* Current sources
XMSP VCMP PBIAS VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 $ bias contract, 50 nA at tt
XMSN VCMN PBIAS VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 $ bias contract, 50 nA at tt

* Source followers
XMFP VSS VREF VCMP VCMP sg13_lv_pmos w=28u l=2u ng=4 $ weak inversion at 50 nA for 0.31 V shift at ss_cold, L=2u for matching
XMFN VSS OUT VCMN VCMN sg13_lv_pmos w=28u l=2u ng=4 $ matched to the VCMP follower
.ends fescue_cmshift
