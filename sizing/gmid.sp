* gm/ID sweep
* Each device is 10 um wide in two fingers with its source and bulk at ground.
* gm/ID is taken as d ln(ID)/dVgs by central difference on the 2 mV Vgs grid
* of the sweep at |Vds| = 0.3 V, which is exact for an exponential and keeps
* its accuracy in weak inversion. gds is the central difference of ID between
* the sweeps at |Vds| = 0.295 V and 0.305 V. The PMOS side sees the negated
* gate and drain voltages. reltol is tightened because gds at long L is a
* difference of about 1e-5 of ID. Leave abstol at its default, since a tighter
* abstol stalls the PSP operating points in gmin and source stepping.

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 27
.option reltol=1e-7

* bias
Vg gn 0 dc 0
Vd dn 0 dc 0.3
Egp gp 0 gn 0 -1
Edp dp 0 dn 0 -1

* sg13_lv_nmos
Vlvn0p13 dn dlvn0p13 0
Vlvn0p25 dn dlvn0p25 0
Vlvn0p5 dn dlvn0p5 0
Vlvn1 dn dlvn1 0
Vlvn2 dn dlvn2 0
Vlvn4 dn dlvn4 0
Vlvn10 dn dlvn10 0
XMlvn0p13 dlvn0p13 gn 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
XMlvn0p25 dlvn0p25 gn 0 0 sg13_lv_nmos w=10u l=0.25u ng=2
XMlvn0p5 dlvn0p5 gn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
XMlvn1 dlvn1 gn 0 0 sg13_lv_nmos w=10u l=1u ng=2
XMlvn2 dlvn2 gn 0 0 sg13_lv_nmos w=10u l=2u ng=2
XMlvn4 dlvn4 gn 0 0 sg13_lv_nmos w=10u l=4u ng=2
XMlvn10 dlvn10 gn 0 0 sg13_lv_nmos w=10u l=10u ng=2

* sg13_lv_pmos
Vlvp0p13 dp dlvp0p13 0
Vlvp0p25 dp dlvp0p25 0
Vlvp0p5 dp dlvp0p5 0
Vlvp1 dp dlvp1 0
Vlvp2 dp dlvp2 0
Vlvp4 dp dlvp4 0
Vlvp10 dp dlvp10 0
XMlvp0p13 dlvp0p13 gp 0 0 sg13_lv_pmos w=10u l=0.13u ng=2
XMlvp0p25 dlvp0p25 gp 0 0 sg13_lv_pmos w=10u l=0.25u ng=2
XMlvp0p5 dlvp0p5 gp 0 0 sg13_lv_pmos w=10u l=0.5u ng=2
XMlvp1 dlvp1 gp 0 0 sg13_lv_pmos w=10u l=1u ng=2
XMlvp2 dlvp2 gp 0 0 sg13_lv_pmos w=10u l=2u ng=2
XMlvp4 dlvp4 gp 0 0 sg13_lv_pmos w=10u l=4u ng=2
XMlvp10 dlvp10 gp 0 0 sg13_lv_pmos w=10u l=10u ng=2

* sg13_hv_nmos
Vhvn0p45 dn dhvn0p45 0
Vhvn1 dn dhvn1 0
Vhvn2 dn dhvn2 0
Vhvn4 dn dhvn4 0
Vhvn10 dn dhvn10 0
XMhvn0p45 dhvn0p45 gn 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
XMhvn1 dhvn1 gn 0 0 sg13_hv_nmos w=10u l=1u ng=2
XMhvn2 dhvn2 gn 0 0 sg13_hv_nmos w=10u l=2u ng=2
XMhvn4 dhvn4 gn 0 0 sg13_hv_nmos w=10u l=4u ng=2
XMhvn10 dhvn10 gn 0 0 sg13_hv_nmos w=10u l=10u ng=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep at three drain voltages
alter vd dc = 0.295
dc vg 0 1.2 0.002
wrdata gmid_vds_low.dat i(vlvn0p13) i(vlvn0p25) i(vlvn0p5) i(vlvn1) i(vlvn2) i(vlvn4) i(vlvn10) i(vlvp0p13) i(vlvp0p25) i(vlvp0p5) i(vlvp1) i(vlvp2) i(vlvp4) i(vlvp10) i(vhvn0p45) i(vhvn1) i(vhvn2) i(vhvn4) i(vhvn10)
alter vd dc = 0.3
dc vg 0 1.2 0.002
wrdata gmid_vds_mid.dat i(vlvn0p13) i(vlvn0p25) i(vlvn0p5) i(vlvn1) i(vlvn2) i(vlvn4) i(vlvn10) i(vlvp0p13) i(vlvp0p25) i(vlvp0p5) i(vlvp1) i(vlvp2) i(vlvp4) i(vlvp10) i(vhvn0p45) i(vhvn1) i(vhvn2) i(vhvn4) i(vhvn10)
alter vd dc = 0.305
dc vg 0 1.2 0.002
wrdata gmid_vds_high.dat i(vlvn0p13) i(vlvn0p25) i(vlvn0p5) i(vlvn1) i(vlvn2) i(vlvn4) i(vlvn10) i(vlvp0p13) i(vlvp0p25) i(vlvp0p5) i(vlvp1) i(vlvp2) i(vlvp4) i(vlvp10) i(vhvn0p45) i(vhvn1) i(vhvn2) i(vhvn4) i(vhvn10)
echo "gmid sweep done"
.endc
.end
