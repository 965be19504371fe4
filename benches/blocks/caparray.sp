Input capacitor array block testbench

Vdd vdd 0 {vdd}

* Hold every terminal with a source
Vinp inp 0 {vdd/2} ac 0
Vinn inn 0 {vdd/2} ac 0
Vxp xp 0 {vdd/2+0.3} ac 0
Vxn xn 0 {vdd/2+0.3} ac 0
Vout out 0 {vdd/2} ac 0
Vref vref 0 {vdd/2} ac 0
Vrange range 0 0
Vsettle settle 0 0

Xdut vdd 0 inp inn xp xn out vref range settle fescue_caparray

* Inject a test current into SN
* The source reaches the internal net by its flattened name.
Isn 0 xdut.sn dc 0 ac 0

* Measure one unit alone
Vunit unit 0 0 ac 1
Vunith unith 0 0
Xunit unith unit cap_cmim w=11.5u l=11.5u

.control
* Keep results in shell variables, because every analysis starts a new plot
echo "progress: supply"
op
let vsup = v(vdd)
let vhalf = vsup/2
set supply = $&vsup
set half = $&vhalf

echo "progress: SN connection for each RANGE and SETTLE"
alter vout dc = 0.7
alter vref dc = 0.5
op
let sn_out_r0_s0 = (v(xdut.sn) - 0.5)/0.2
echo "sn_out_r0_s0 = $&sn_out_r0_s0"
alter vrange dc = $supply
op
let sn_out_r1_s0 = (v(xdut.sn) - 0.5)/0.2
echo "sn_out_r1_s0 = $&sn_out_r1_s0"
alter vrange dc = 0
alter vsettle dc = $supply
op
let sn_out_r0_s1 = (v(xdut.sn) - 0.5)/0.2
echo "sn_out_r0_s1 = $&sn_out_r0_s1"
alter vrange dc = $supply
op
let sn_out_r1_s1 = (v(xdut.sn) - 0.5)/0.2
echo "sn_out_r1_s1 = $&sn_out_r1_s1"
alter vrange dc = 0
alter vsettle dc = 0

echo "progress: OUT switch on-resistance, 0.4 to 0.8 V"
alter isn acmag = 1
alter vrange dc = $supply
alter vref dc = $half
set ron_max = 0
set step = 0
while $step < 17
  let level = 0.4 + 0.025*$step
  alter vout dc = level
  ac lin 1 1e3 1e3
  let ron = mag(v(xdut.sn))
  if ron > $ron_max
    set ron_max = $&ron
  end
  let next = $step + 1
  set step = $&next
end
let ron_out_max_kohm = $ron_max/1e3
echo "ron_out_max_kohm = $&ron_out_max_kohm"

echo "progress: VREF switch on-resistance, 0.4 to 0.8 V"
alter vrange dc = 0
alter vout dc = $half
set ron_max = 0
set step = 0
while $step < 17
  let level = 0.4 + 0.025*$step
  alter vref dc = level
  ac lin 1 1e3 1e3
  let ron = mag(v(xdut.sn))
  if ron > $ron_max
    set ron_max = $&ron
  end
  let next = $step + 1
  set step = $&next
end
let ron_ref_max_kohm = $ron_max/1e3
echo "ron_ref_max_kohm = $&ron_ref_max_kohm"
alter vref dc = $half
alter isn acmag = 0

echo "progress: unit capacitor"
ac lin 1 1e3 1e3
let c_unit = mag(i(vunith))/(2*pi*1e3)
let c_unit_ff = c_unit*1e15
set unit = $&c_unit
echo "c_unit_ff = $&c_unit_ff"
alter vunit acmag = 0

echo "progress: feedback units, 40 dB range"
alter vout acmag = 1
ac lin 1 1e3 1e3
let n_fb_40db = mag(i(vxn))/(2*pi*1e3)/$unit
echo "n_fb_40db = $&n_fb_40db"

echo "progress: feedback units, 20 dB range"
alter vrange dc = $supply
ac lin 1 1e3 1e3
let n_fb_20db = mag(i(vxn))/(2*pi*1e3)/$unit
echo "n_fb_20db = $&n_fb_20db"

echo "progress: feedback units, 40 dB range in settle"
alter vrange dc = 0
alter vsettle dc = $supply
ac lin 1 1e3 1e3
let n_fb_settle = mag(i(vxn))/(2*pi*1e3)/$unit
echo "n_fb_settle = $&n_fb_settle"
alter vsettle dc = 0
alter vout acmag = 0

echo "progress: input and reference units"
alter vinn acmag = 1
ac lin 1 1e3 1e3
let n_in_n = mag(i(vxn))/(2*pi*1e3)/$unit
echo "n_in_n = $&n_in_n"
alter vinn acmag = 0
alter vinp acmag = 1
ac lin 1 1e3 1e3
let n_in_p = mag(i(vxp))/(2*pi*1e3)/$unit
echo "n_in_p = $&n_in_p"
alter vinp acmag = 0
alter vref acmag = 1
ac lin 1 1e3 1e3
let n_ref_p = mag(i(vxp))/(2*pi*1e3)/$unit
echo "n_ref_p = $&n_ref_p"
alter vref acmag = 0

echo "progress: total capacitance on XP and XN"
alter vxp acmag = 1
ac lin 1 1e3 1e3
let c_xp_pf = mag(i(vxp))/(2*pi*1e3)*1e12
set cxp = $&c_xp_pf
echo "c_xp_pf = $&c_xp_pf"
alter vxp acmag = 0
alter vxn acmag = 1
ac lin 1 1e3 1e3
let c_xn_40db_pf = mag(i(vxn))/(2*pi*1e3)*1e12
let c_balance_40db_ff = (c_xn_40db_pf - $cxp)*1e3
echo "c_xn_40db_pf = $&c_xn_40db_pf"
echo "c_balance_40db_ff = $&c_balance_40db_ff"
alter vrange dc = $supply
ac lin 1 1e3 1e3
let c_xn_20db_pf = mag(i(vxn))/(2*pi*1e3)*1e12
let c_balance_20db_ff = (c_xn_20db_pf - $cxp)*1e3
echo "c_xn_20db_pf = $&c_xn_20db_pf"
echo "c_balance_20db_ff = $&c_balance_20db_ff"
.endc
.end
