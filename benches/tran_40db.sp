tran_40db transient gain at 100 Hz, 40 dB range
.include circuits/fescue_channel.spice
.include benches/fixture.inc

* Use trapezoidal integration. Under gear the extracted pair's 600 single-finger devices on XP
* and XN let the virtual grounds gain charge that no device delivers, so OUT ramps about
* 0.24 mV/ms, which leaks into every projection below.
.options method=trap

* supply, reference and electrodes: 1 mV differential at 100 Hz on 10 mV of 50 Hz common mode
Vdd vdd 0 {vdd}
Xref vdd vref reference
Vbody body 0 dc {vdd/2} sin({vdd/2} 10m 50)
Vp skinp body dc 0.3 sin(0.3 0.5m 100)
Vn skinn body dc 0 sin(0 0.5m 100 0 0 180)
Xep skinp inp electrode
Xen skinn inn electrode

* range and settle pins
Xrange range level value=0
* SETTLE is held high for the first 1 ms, as after power-up
Vsettle settle_src 0 pwl(0 {vdd} 1m {vdd} 1.001m 0)
Rsettle settle_src settle 1k

* channel and ADC load
Xdut vdd 0 inp inn vref range settle out fescue_channel
Cadc out 0 2p

.control
* keep 40 ms, two whole periods of 50 Hz and four of 100 Hz, after 20 ms of settling
tran 5u 60m 20m
linearize v(out) v(skinp) v(skinn)
* rest level of OUT over each half of the record, two whole periods of 50 Hz each
meas tran first_half avg v(out) from=20m to=40m
meas tran second_half avg v(out) from=40m to=60m
let record_drift_mv = 1e3*(second_half - first_half)
echo "OUT rest level moved $&record_drift_mv mV between the halves of the record"
let w = 2*pi*100
let vin = v(skinp) - v(skinn)
let out_sin = mean(v(out)*sin(w*time))
let out_cos = mean(v(out)*cos(w*time))
let in_sin = mean(vin*sin(w*time))
let in_cos = mean(vin*cos(w*time))
let gain = 10*log10((out_sin^2 + out_cos^2)/(in_sin^2 + in_cos^2))
echo "gain_db = $&gain"
.endc
.end
