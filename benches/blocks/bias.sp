Bias block testbench

* Load the bias as the channel does, with a PBIAS replica
.subckt bias_fixture VDD VSS PBIAS
Vcell VDD VCELL 0
Xdut VCELL VSS IOUT PBIAS fescue_bias
Vout IOUT IBIAS 0
XMload IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=4u
XMrep REP PBIAS VDD VDD sg13_lv_pmos w=0.5u l=10u
Vrep VDD REP 0.3
.ends bias_fixture

* Use gear integration, because the default method stops with timestep too small on the ramp
.option method=gear reltol=1e-4

* Hold a steady supply for the operating point
Vsteady vsteady 0 {vdd}
Xop vsteady 0 pop bias_fixture
.nodeset v(xop.xdut.ng)=0.15 v(pop)={vdd-0.5}

* Ramp the supply fast and slow
Vfast vfast 0 pwl(0 0 10u {vdd})
Xfast vfast 0 pfast bias_fixture
Vslow vslow 0 pwl(0 0 1m {vdd})
Xslow vslow 0 pslow bias_fixture

* Sink 20 nA from the NMOS gate on a slow ramp.
* Without the start-up circuit this holds the loop off at tt and ss_cold.
Vleak vleak 0 pwl(0 0 1m {vdd})
Xleak vleak 0 pleak bias_fixture
Ileak xleak.xdut.ng 0 20n

.control
set noaskquit

* Find the conducting operating point
echo "bias: operating point"
op
let ibias_op = i(v.xop.vout)
let supply = v(vsteady)
let ibias_op_ua = ibias_op*1e6
echo "ibias_op_ua = $&ibias_op_ua"

* Reject the zero-current state, since every threshold below would pass on it
if ibias_op < 0.2e-6
  echo "Error: the operating point has no bias current"
  quit 1
end
let threshold = 0.9*ibias_op
let supply90 = 0.9*supply
set threshold = "$&threshold"
set supply90 = "$&supply90"

* Run the power-up transients
echo "bias: power-up transients"
save v(vfast) v(vslow) i(v.xfast.vout) i(v.xslow.vout) i(v.xleak.vout) i(v.xfast.vcell) i(v.xfast.vrep)
save @n.xfast.xdut.xmst.nsg13_lv_nmos[ids] @n.xfast.xdut.xms1.nsg13_lv_nmos[ids]
* Cap the step at 0.1 us, because with ss transistors and bcs passives the fast ramp stops
* on timestep too small at the default step
tran 0.1u 1.3m 0 0.1u

* Time 90 % supply to 90 % IBIAS
meas tran fast_t90 when v(vfast)=$supply90 rise=1
meas tran fast_last when i(v.xfast.vout)=$threshold rise=last
meas tran fast_end find i(v.xfast.vout) at=1.3m
meas tran slow_t90 when v(vslow)=$supply90 rise=1
meas tran slow_last when i(v.xslow.vout)=$threshold rise=last
meas tran slow_end find i(v.xslow.vout) at=1.3m
meas tran leak_last when i(v.xleak.vout)=$threshold rise=last
meas tran leak_end find i(v.xleak.vout) at=1.3m

* Accept the last rise only if IBIAS is still above the threshold at the end
if fast_end < $threshold
  echo "Error: IBIAS below 90 % of its operating point after the fast ramp"
  quit 1
end
if slow_end < $threshold
  echo "Error: IBIAS below 90 % of its operating point after the slow ramp"
  quit 1
end
if leak_end < $threshold
  echo "Error: IBIAS below 90 % of its operating point with the gate sink"
  quit 1
end

* Count a bias that is up before 90 % supply as zero start-up time
let t_start_us = (fast_last - fast_t90)*1e6
let t_start_slow_us = (slow_last - slow_t90)*1e6
let t_start_leak_us = (leak_last - slow_t90)*1e6
if t_start_us < 0
  let t_start_us = 0
end
if t_start_slow_us < 0
  let t_start_slow_us = 0
end
if t_start_leak_us < 0
  let t_start_leak_us = 0
end
echo "t_start_us = $&t_start_us"
echo "t_start_slow_us = $&t_start_slow_us"
echo "t_start_leak_us = $&t_start_leak_us"

* Measure the currents after start-up
meas tran idd avg i(v.xfast.vcell) from=200u to=300u
meas tran ibias_end find i(v.xfast.vout) at=1.3m
meas tran irep find i(v.xfast.vrep) at=1.3m
meas tran istart find @n.xfast.xdut.xmst.nsg13_lv_nmos[ids] at=1.3m
meas tran isense find @n.xfast.xdut.xms1.nsg13_lv_nmos[ids] at=1.3m
let idd_ua = idd*1e6
let ibias_ua = ibias_end*1e6
let irep_na = -irep*1e9
let istart_na = istart*1e9
let isense_na = isense*1e9
echo "idd_ua = $&idd_ua"
echo "ibias_ua = $&ibias_ua"
echo "irep_na = $&irep_na"
echo "istart_na = $&istart_na"
echo "isense_na = $&isense_na"
.endc

.end
