electrode_step settled error after a 300 mV electrode step and a SETTLE pulse, 40 dB range
.include circuits/fescue_channel.spice
.include benches/fixture.inc

* Integrate with trap and steps of at most 1 us, which costs about twice the CPU of 2 us steps.
* On the extracted core the virtual grounds gain charge that no device delivers, as a current at
* XN of up to 1.9 fA under trap with 2 us steps and 0.6 fA under gear, against 0.05 fA on the
* schematic core. With 1 us steps it is 0.4 fA or less. Trap with 2 us steps also stops with a
* time step too small when SSN falls at ss_cold.
.options method=trap

* Solve the operating point by source stepping alone, as in the runs that set the step above.
* After gmin stepping the control drifted 7 to 30 fA, with the pseudo-resistors' inner wells
* left away from rest.
.options noopiter gminsteps=0

* electrode and SETTLE pulse
* The pulse must last at least tau ln(G Cin dV / (Ce 10 mV)) after the step, with Ce the
* electrode's capacitor and Cin = 20 pF. That is 0.59 ms here, and keeps the charge that Ce gives
* back after the release under 10 mV at OUT.
.param electrode_r=51k
.param electrode_c=47n
.param settle_length=2m

* The control run has no step and no second pulse. Its breakpoints are placed past the record,
* because an idle breakpoint inside it moves the control's drift.
.param step_start=1
.param pulse_start=1
.csparam tau_e={electrode_r*electrode_c}

* hold the electrodes at rest during start-up
* The channel's power-up moves the virtual grounds by up to 0.4 V at ss_cold. B1 shorts C1 until
* 0.85 ms, so that the electrodes do not give that charge back during the record. Without it the
* control's OUT drifted 61 uV input-referred at ss_cold.
.subckt electrode_rest SKIN PAD REST r=51k c=47n
R1 SKIN MID {r} noisy=0
C1 SKIN MID {c}
R2 MID PAD 1k noisy=0
B1 SKIN MID I=v(SKIN,MID)*v(REST)/10
.ends electrode_rest

* supply, reference and electrodes
Vdd vdd 0 {vdd}
Xref vdd vref reference
Bbody body 0 V=v(vdd)/2
Bp skinp body V=v(skin)
Vrest rest 0 pwl(0 1 0.8m 1 0.85m 0)
Xep skinp inp rest electrode_rest r={electrode_r} c={electrode_c}
Xen body inn rest electrode_rest r={electrode_r} c={electrode_c}

* electrode step
* The INP offset moves from 0.3 V to 0.6 V over 100 us just after the second pulse starts.
* A 1 us edge stops trap with a time step too small.
Vstep skin 0 pwl(0 0.3 {step_start} 0.3 {step_start + 100u} 0.6)

* SETTLE
* Both runs release the start-up pulse at 1 ms. The second pulse rises 10 us before the step.
Vsettle settle_src 0 pwl(0 {vdd} 1m {vdd} 1.001m 0 {pulse_start} 0 {pulse_start + 1u} {vdd}
+ {pulse_start + settle_length} {vdd} {pulse_start + settle_length + 1u} 0)
Rsettle settle_src settle 1k
Xrange range level value=0

* channel and ADC load
Xdut vdd 0 inp inn vref range settle out fescue_channel
Cadc out 0 2p

.control
* run the control
save v(out) v(inp) v(xdut.hold)
tran 5u 12m 0 1u
let finish = time[length(time) - 1]
if finish < 11.99e-3
  echo "Error: the control run stopped at $&finish s"
  quit 1
end
meas tran control_open when v(xdut.hold)=0.5 fall=1
echo "control run: HOLD falls at $&control_open s"
if control_open > 1.9e-3
  echo "Error: the shorts opened too late for the drift record"
  quit 1
end
let control_final = v(out)[length(time) - 1]
set control_plot = $curplot

* measure the drift over 9 ms from 1 ms after SETTLE falls, referred to the input by 100
meas tran control_start find v(out) at=2.001m
meas tran control_end find v(out) at=11.001m
let drift_in_uv = 1e6*abs(control_end - control_start)/100
echo "drift_in_uv = $&drift_in_uv"

* fit OUT's slope from 2 ms to the end, as the current drawn from XN
* One feedback unit is 200.2 fF at the typical corner.
linearize v(out)
let t = time
let y = v(out)
let w = t ge 2e-3
let t_mean = mean(w*t)/mean(w)
let y_mean = mean(w*y)/mean(w)
let slope = mean(w*(t - t_mean)*(y - y_mean))/mean(w*(t - t_mean)*(t - t_mean))
let i_drift_fa = 1e15*200.2e-15*slope
echo "i_drift_fa = $&i_drift_fa"

* run the stepped copy
* The deck is parsed again after reset, which also drops the saved vectors.
alterparam step_start=2.01m
alterparam pulse_start=2m
reset
save v(out) v(inp) v(xdut.hold)
tran 5u 12m 0 1u
let finish = time[length(time) - 1]
if finish < 11.99e-3
  echo "Error: the stepped run stopped at $&finish s"
  quit 1
end
meas tran inp_before find v(inp) at=2m
meas tran inp_after find v(inp) at=2.2m
let inp_rise = inp_after - inp_before
if inp_rise < 0.2
  echo "Error: INP did not step"
  quit 1
end

* read the error at the end of the record
* The error only grows while Ce gives its charge back, so it is read at the end, at least three
* electrode time constants after the shorts open.
meas tran stepped_open when v(xdut.hold)=0.5 fall=2
let stepped_settled = stepped_open + 3*tau_e
echo "stepped run: HOLD falls at $&stepped_open s, three time constants later at $&stepped_settled s"
if stepped_settled > 12e-3
  echo "Error: the record ends before three electrode time constants after the shorts open"
  quit 1
end
let settled_error_mv = 1e3*abs(v(out)[length(time) - 1] - {$control_plot}.control_final)
echo "settled_error_mv = $&settled_error_mv"
.endc
.end
