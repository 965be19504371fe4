projection check of the transient projection on a synthetic OUT

* rest level, drift and tones of the synthetic OUT in V
.param out_dc=0.54 out_ramp=1m out_100hz=0.1 out_50hz=1m out_150hz=10u

* electrodes as in the 40 dB benches, 1 mV differential at 100 Hz on 0.2 V of 50 Hz common mode
Vbody body 0 dc 0.6 sin(0.6 0.2 50)
Vp skinp body dc 0.3 sin(0.3 0.5m 100)
Vn skinn body dc 0 sin(0 0.5m 100 0 0 180)

* Give every tone of OUT a phase away from the record's sine and cosine, because an error
* of the projection in either phase then shows.
Bout out 0 V = out_dc + out_ramp*(time - 20m)/40m
+ + out_100hz*sin(2*pi*100*time + 200*pi/180)
+ + out_50hz*sin(2*pi*50*time + 135*pi/180)
+ + out_150hz*sin(2*pi*150*time + 60*pi/180)

.control
* keep the record of the channel benches
tran 5u 60m 20m

* project OUT on 100 Hz, 50 Hz and 150 Hz
.include benches/projection.inc

* figures the synthetic OUT should give
let gain_known = 20*log10(0.1/1m)
let cm_known_mv = 1
let cmrr_known = gain_known + 20*log10(0.2/1m)
let h3_known_uvpp = 2*10/10^(gain_known/20)

* compare each figure with its expected value
let projection_gain_error_db = abs(gain - gain_known)
let projection_cm_error_pct = 100*abs(cm_50hz_mv - cm_known_mv)/cm_known_mv
let projection_cmrr_error_db = abs(cmrr_db - cmrr_known)
let projection_h3_error_uvpp = abs(h3_in_uvpp - h3_known_uvpp)
echo "projection_gain_error_db = $&projection_gain_error_db"
echo "projection_cm_error_pct = $&projection_cm_error_pct"
echo "projection_cmrr_error_db = $&projection_cmrr_error_db"
echo "projection_h3_error_uvpp = $&projection_h3_error_uvpp"
.endc
.end
