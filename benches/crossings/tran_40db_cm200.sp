tran_40db_cm200 transient gain at 100 Hz, 40 dB range, 0.2 V of 50 Hz common mode
.include circuits/fescue_channel.spice
.include benches/fixture.inc

* Use trapezoidal integration. Under gear the extracted pair's 600 single-finger devices on XP
* and XN let the virtual grounds gain charge that no device delivers, so OUT ramps about
* 0.24 mV/ms, which leaks into every projection below.
.options method=trap

* supply, reference and electrodes: 1 mV differential at 100 Hz on 0.2 V of 50 Hz common mode
Vdd vdd 0 {vdd}
Xref vdd vref reference
Vbody body 0 dc {vdd/2} sin({vdd/2} 0.2 50)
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

* Extraction renumbers the core's devices, so one finger of the tail (w=1u l=4u, as drawn)
* is copied at the tail's own gate and drain voltages to read its vdsat
Etail_gate tail_gate 0 xdut.ibias 0 1
Etail_drain tail_drain 0 xdut.xa.xs1_tail 0 1
Xtail_finger tail_drain tail_gate 0 0 sg13_lv_nmos w=1u l=4u ng=1

.control
save v(out) v(skinp) v(skinn) v(xdut.xa.xs1_tail) @n.xtail_finger.nsg13_lv_nmos[vdss]

* keep 40 ms, two whole periods of 50 Hz and four of 100 Hz, after 20 ms of settling
tran 5u 60m 20m

* lowest tail node and tail headroom over vdsat over the record
meas tran tail_min_v min v(xdut.xa.xs1_tail)
let tail_margin = v(xdut.xa.xs1_tail) - @n.xtail_finger.nsg13_lv_nmos[vdss]
meas tran tail_margin_min min tail_margin
let tail_margin_min_mv = 1e3*tail_margin_min
echo "tail_margin_min_mv = $&tail_margin_min_mv"

* project OUT on 100 Hz, 50 Hz and 150 Hz over whole periods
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

let w50 = 2*pi*50
let cm_sin = mean(v(out)*sin(w50*time))
let cm_cos = mean(v(out)*cos(w50*time))
let cm_50hz_mv = 2e3*sqrt(cm_sin^2 + cm_cos^2)
echo "cm_50hz_mv = $&cm_50hz_mv"

* common-mode rejection at this level, against the 100 Hz gain
let cmrr_db = gain + 20*log10(0.2e3/cm_50hz_mv)
echo "cmrr_db = $&cmrr_db"

let w150 = 2*pi*150
let h3_sin = mean(v(out)*sin(w150*time))
let h3_cos = mean(v(out)*cos(w150*time))
let h3_150hz_mv = 2e3*sqrt(h3_sin^2 + h3_cos^2)
echo "h3_150hz_mv = $&h3_150hz_mv"

* third harmonic referred to the input, peak to peak
let h3_in_uvpp = 2e3*h3_150hz_mv/10^(gain/20)
echo "h3_in_uvpp = $&h3_in_uvpp"
.endc
.end
