electrode_step recovery from a 300 mV electrode step by a SETTLE pulse, 40 dB range
.include circuits/fescue_channel.spice
.include benches/fixture.inc

* Use trapezoidal integration with steps of at most 2 us. On the extracted core the virtual
* grounds gain charge that no device delivers. Under gear with 5 us steps OUT moves 2.2 mV over
* 9 ms at tt, and trap with 5 us steps 0.6 mV. The schematic core holds OUT within 1 uV. Steps
* of 1 us cost twice the time and did not lower the drift at any corner.
.options method=trap

* electrodes of one channel copy on the common supply, skin offset of INP from source SKIN
.subckt front VDD SKIN INP INN VREF
Xref VDD VREF reference
Bbody BODY 0 V=v(VDD)/2
Bp SKINP BODY V=v(SKIN)
Xep SKINP INP electrode
Xen BODY INN electrode
.ends front

Vdd vdd 0 {vdd}

* stepped copy
* SETTLE is pulsed high at 2 ms for two electrode time constants (2 x 51 kOhm x 47 nF = 4.8 ms),
* and the INP offset moves from 0.3 V to 0.6 V over 100 us just after it rises. The electrode's
* 47 nF gives back the charge that the pulse drew, and after two time constants about e^-2 of
* it is left, so most of the 10 mV band stays for the channel itself. An edge of 1 us stops
* trap with a time step too small.
Vstep skin_s 0 pwl(0 0.3 2.01m 0.3 2.11m 0.6)
Xfs vdd skin_s inp_s inn_s vref_s front
Vsettle_s settle_src_s 0 pwl(0 {vdd} 1m {vdd} 1.001m 0 2m 0 2.001m {vdd} 6.8m {vdd} 6.801m 0)
Rsettle_s settle_src_s settle_s 1k
Xrange_s range_s level value=0
Xs vdd 0 inp_s inn_s vref_s range_s settle_s out_s fescue_channel
Cs out_s 0 2p

* control copy, no step and no pulse
Vhold skin_c 0 0.3
Xfc vdd skin_c inp_c inn_c vref_c front
Vsettle_c settle_src_c 0 pwl(0 {vdd} 1m {vdd} 1.001m 0)
Rsettle_c settle_src_c settle_c 1k
Xrange_c range_c level value=0
Xc vdd 0 inp_c inn_c vref_c range_c settle_c out_c fescue_channel
Cc out_c 0 2p

.control
save v(out_s) v(out_c)
tran 5u 16m 0 2u

* drift of the control copy over 9 ms from 1 ms after SETTLE falls, referred to the input by 100
meas tran control_start find v(out_c) at=2.001m
meas tran control_end find v(out_c) at=11.001m
let drift_in_uv = 1e6*abs(control_end - control_start)/100
echo "control OUT from $&control_start V to $&control_end V"
echo "drift_in_uv = $&drift_in_uv"

* recovery against the control copy, from SETTLE falling at 6.801 ms
let error = abs(v(out_s) - v(out_c))
let fall = 6.801e-3
let finish = time[length(time) - 1]
if finish < 15.99e-3
  echo "Error: the transient stopped at $&finish s"
  quit 1
end
meas tran error_after_v max error from=6.801m to=16m
let error_after_mv = 1e3*error_after_v
echo "largest error after SETTLE falls: $&error_after_mv mV"
meas tran error_end_v max error from=15m to=16m
let error_end_mv = 1e3*error_end_v
echo "largest error over the last millisecond: $&error_end_mv mV"
if error_end_v > 0.01
  echo "Error: OUT is more than 10 mV from the control copy in the last millisecond"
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
