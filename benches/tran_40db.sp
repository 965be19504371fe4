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
* hold the time step to 1 us across the release's first edges
Xsteps release_steps fall=1m

* channel and ADC load
Xdut vdd 0 inp inn vref range settle out fescue_channel
Cadc out 0 2p

.control
* keep 40 ms, two whole periods of 50 Hz and four of 100 Hz, from 2.5 ms, at least 0.8 ms after HOLD falls,
* on 20 us steps like tran_40db_cm200; the gain moved under 0.001 dB from 5 us steps at tt
tran 20u 42.5m 2.5m

* project OUT on 100 Hz, 50 Hz and 150 Hz
.include benches/projection.inc
.endc
.end
