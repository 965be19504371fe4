step_40db recovery from a 300 mV electrode step by a 1 ms SETTLE pulse, 40 dB range
.include circuits/fescue_channel.spice
.include benches/fixture.inc

* supply, reference and electrodes, with no signal
* The offset of the INP electrode steps from 0.3 V to 0.6 V at 4 ms.
Vdd vdd 0 {vdd}
Xref vdd vref reference
Vbody body 0 {vdd/2}
Vp skinp body pwl(0 0.3 4m 0.3 4.001m 0.6)
Vn skinn body dc 0
Xep skinp inp electrode
Xen skinn inn electrode

* range and settle pins
Xrange range level value=0
* SETTLE is high for the first 1 ms, as after power-up, and again from 5 ms to 6 ms
Vsettle settle_src 0 pwl(0 {vdd} 1m {vdd} 1.001m 0 5m 0 5.001m {vdd} 6m {vdd} 6.001m 0)
Rsettle settle_src settle 1k

* channel and ADC load
Xdut vdd 0 inp inn vref range settle out fescue_channel
Cadc out 0 2p

.control
* Run 34 ms past the SETTLE pulse, because the electrode network (51k with 47n, 2.4 ms) gives
* back the charge that the pulse drew, and OUT moves for about 10 ms after SETTLE falls.
save v(out) v(vref)
tran 5u 40m 0 5u

* rest level of OUT over the last millisecond before the step
meas tran out_rest_v avg v(out) from=3m to=4m
meas tran vref_rest avg v(vref) from=3m to=4m
let rest_offset_mv = 1e3*(out_rest_v - vref_rest)
echo "rest_offset_mv = $&rest_offset_mv"

* peak excursion of OUT after the step
let error = abs(v(out) - out_rest_v)
meas tran peak_error_v max error from=4m to=40m

* last time OUT is more than 10 mV from its rest level, counted from SETTLE falling at 6.001 ms
let late = (error gt 0.01) * (time gt 6.001m)
let last_out = vecmax(late*time)
let t_recover_us = 1e6*(last_out - 6.001e-3)
if t_recover_us < 0
  let t_recover_us = 0
end
meas tran after_error_v max error from=6.001m to=40m
let after_error_mv = 1e3*after_error_v
let end_error_mv = 1e3*error[length(error) - 1]
echo "after_error_mv = $&after_error_mv"
echo "end_error_mv = $&end_error_mv"
echo "t_recover_us = $&t_recover_us"
.endc
.end
