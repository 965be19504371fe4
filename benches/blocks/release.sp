Release timer block testbench

* The bias block feeds PBIAS as in the channel; SETTLE falls at 10 us.
Vdd vdd 0 {vdd}
Xb vdd 0 ibias pbias fescue_bias
XMload ibias ibias 0 0 sg13_lv_nmos w=2u l=4u
Vsettle settle 0 pwl(0 {vdd} 10u {vdd} 10.1u 0)
Xdut vdd 0 pbias settle ssn hold fescue_release
.nodeset v(xb.ng)=0.15 v(pbias)={vdd-0.5}

.control
set noaskquit
save v(ssn) v(hold) v(settle)
tran 0.5u 4m 0 2u
let finish = time[length(time) - 1]
if finish < 3.999e-3
  echo "Error: the run stopped at $&finish s"
  quit 1
end

* delays from SETTLE's fall to each output's fall through 0.6 V, half the supply
meas tran t_settle when v(settle)=0.6 fall=1
meas tran t_ssn when v(ssn)=0.6 fall=1
meas tran t_hold when v(hold)=0.6 fall=1
let ssn_delay_us = 1e6*(t_ssn - t_settle)
let hold_delay_us = 1e6*(t_hold - t_settle)
echo "ssn_delay_us = $&ssn_delay_us"
echo "hold_delay_us = $&hold_delay_us"
.endc
.end
