Pseudo-resistor block testbench

Vdd vdd 0 {vdd}

* Hold A and B for resistance, switch and leakage
Vb b 0 0.85
Va a 0 0.85 ac 1
Vsettle settle 0 0
Vhold hold 0 0
Xdut vdd 0 a b settle hold ibias fescue_pseudores

* Stand in for the amplifier's 1 uA IBIAS diode
Ibias 0 ibias 1u
XMB0 ibias ibias 0 0 sg13_lv_nmos w=4u l=4u ng=4

* Release a second switch into 24 pF
Vb2 b2 0 0.85
* SETTLE falls at 10 us and HOLD 10 us later, so the charge of both steps is counted.
Vsettle2 settle2 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
Vhold2 hold2 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
Ca2 a2 0 24p
Xinj vdd 0 a2 b2 settle2 hold2 ibias fescue_pseudores

.control
echo "progress: operating point with the switch off"
op
let vsup = v(vdd)
set supply = $&vsup
let leak_fa = -i(va)*1e15
let leak_b_fa = -i(vb)*1e15

* Stop on a failed operating point
* The block draws attoamperes at A, and a failed solve leaves picoamperes.
* B also feeds the weak hold replica, which leaks through its off enable switch.
if abs(leak_fa) > 100
  echo "Error: operating point failed, A current $&leak_fa fA"
end
echo "i_leak_a_fa = $&leak_fa"
echo "i_leak_b_fa = $&leak_b_fa"

echo "progress: small-signal resistance at zero bias"
ac lin 1 1m 1m
let r_pseudo_tohm = 1/real(-i(va))/1e12
echo "r_pseudo_tohm = $&r_pseudo_tohm"

echo "progress: settle switch on"
alter vsettle dc = $supply
alter vhold dc = $supply
ac lin 1 1m 1m
let r_settle_mohm = 1/real(-i(va))/1e6
echo "r_settle_mohm = $&r_settle_mohm"

echo "progress: weak hold, SETTLE low and HOLD high"
alter vsettle dc = 0
ac lin 1 1m 1m
let r_weak_mohm = 1/real(-i(va))/1e6
echo "r_weak_mohm = $&r_weak_mohm"
alter vhold dc = 0

echo "progress: charge injection when SETTLE falls"
tran 5n 40u
let start_mv = (v(a2)[0] - 0.85)*1e3
if abs(start_mv) > 1
  echo "Error: settle switch did not hold A at B, offset $&start_mv mV"
end
let step_mv = (v(a2)[length(v(a2))-1] - 0.85)*1e3
let inject_step_uv = step_mv*1e3
let q_inject_fc = step_mv*1e-3*24e-12*1e15
echo "inject_step_uv = $&inject_step_uv"
echo "q_inject_fc = $&q_inject_fc"
.endc
.end
