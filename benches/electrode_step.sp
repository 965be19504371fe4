electrode_step recovery from a 300 mV electrode step by a SETTLE pulse, 40 dB range
.include circuits/fescue_channel.spice
.include benches/fixture.inc

* Use trapezoidal integration with steps of at most 2 us. On the extracted core the virtual
* grounds gain charge that no device delivers. Under gear with 5 us steps OUT moves 2.2 mV over
* 9 ms at tt, and trap with 5 us steps 0.6 mV. The schematic core holds OUT within 1 uV.
.options method=trap

* The control is a run of its own on the same single channel. With a stepped copy and a control
* copy in one deck, the control copy's OUT moved 59.7 uV (input-referred) over 9 ms at ss_cold,
* and one copy alone 4.8 uV. That drift comes from integrating both copies in one matrix.
.param skin_high=0.3
.param settle_pulse=0

* supply, reference and electrodes
Vdd vdd 0 {vdd}
Xref vdd vref reference
Bbody body 0 V=v(vdd)/2
Bp skinp body V=v(skin)
Xep skinp inp electrode
Xen body inn electrode

* electrode step
* The INP offset moves from 0.3 V to skin_high over 100 us just after SETTLE rises, and stays
* at 0.3 V in the control run. An edge of 1 us stops trap with a time step too small.
Vstep skin 0 pwl(0 0.3 2.01m 0.3 2.11m {skin_high})

* SETTLE
* The start-up pulse ends at 1 ms in both runs. The second pulse, in the stepped run only, rises
* at 2 ms for two electrode time constants (2 x 51 kOhm x 47 nF = 4.8 ms). The electrode's 47 nF
* gives back the charge that the pulse drew, and after two time constants about e^-2 of it is
* left, so most of the 10 mV band stays for the channel itself.
Vsettle settle_src 0 pwl(0 {vdd} 1m {vdd} 1.001m 0 2m 0 2.001m {settle_pulse*vdd} 6.8m {settle_pulse*vdd} 6.801m 0)
Rsettle settle_src settle 1k
Xrange range level value=0

* channel and ADC load
Xdut vdd 0 inp inn vref range settle out fescue_channel
Cadc out 0 2p

.control
* control run, no step and no second pulse
save v(out) v(inp) v(settle)
tran 5u 16m 0 2u
let finish = time[length(time) - 1]
if finish < 15.99e-3
  echo "Error: the control run stopped at $&finish s"
  quit 1
end
meas tran control_inp find v(inp) at=4m
meas tran control_settle find v(settle) at=4m
echo "control run at 4 ms: INP $&control_inp V, SETTLE $&control_settle V"

* drift over 9 ms from 1 ms after SETTLE falls, referred to the input by 100
meas tran control_start find v(out) at=2.001m
meas tran control_end find v(out) at=11.001m
let drift_in_uv = 1e6*abs(control_end - control_start)/100
echo "control OUT from $&control_start V to $&control_end V"
echo "drift_in_uv = $&drift_in_uv"
set control_plot = $curplot

* stepped run
* The deck is parsed again after reset, which also drops the saved vectors.
alterparam skin_high=0.6
alterparam settle_pulse=1
reset
save v(out) v(inp) v(settle)
tran 5u 16m 0 2u
let finish = time[length(time) - 1]
if finish < 15.99e-3
  echo "Error: the stepped run stopped at $&finish s"
  quit 1
end
meas tran stepped_inp find v(inp) at=4m
meas tran stepped_settle find v(settle) at=4m
echo "stepped run at 4 ms: INP $&stepped_inp V, SETTLE $&stepped_settle V"
let inp_rise = stepped_inp - {$control_plot}.control_inp
if inp_rise < 0.2
  echo "Error: INP did not step"
  quit 1
end

* recovery against the control run's OUT, from SETTLE falling at 6.801 ms
* The control's OUT is interpolated onto this run's own time points.
let error = abs(v(out) - interpolate({$control_plot}.v(out)))
let fall = 6.801e-3
meas tran error_after_v max error from=6.801m to=16m
let error_after_mv = 1e3*error_after_v
echo "largest error after SETTLE falls: $&error_after_mv mV"
meas tran error_end_v max error from=15m to=16m
let error_end_mv = 1e3*error_end_v
echo "largest error over the last millisecond: $&error_end_mv mV"
if error_end_v > 0.01
  echo "Error: OUT is more than 10 mV from the control run in the last millisecond"
else
  let outside = (error gt 0.01) * (time ge fall)
  let last_out = vecmax(outside*time)
  if last_out < fall
    let last_out = fall
  end
  let t_recover_us = 1e6*(last_out - fall)
  echo "t_recover_us = $&t_recover_us"
end
.endc
.end
