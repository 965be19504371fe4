tran_40db_cm200 transient gain at 100 Hz, 40 dB range, 0.2 V of 50 Hz common mode
.include circuits/fescue_channel.spice
.include benches/fixture.inc

* Use trapezoidal integration. Under gear the extracted pair's 600 single-finger devices on XP
* and XN let the virtual grounds gain charge that no device delivers, so OUT ramps about
* 0.24 mV/ms, which leaks into every projection below.
.options method=trap

* Solve the operating point by dynamic gmin stepping. At ss_cold source stepping fails, and the
* transient operating point that follows leaves the pair off (XP 0.62 V, XN 0.40 V, TAIL at 0 V).
.options gminsteps=1

* Skip the first Newton pass, as in the runs that found the worst phase. From the Newton
* operating point one ss_cold sample stopped with a time step too small as HOLD fell.
.options noopiter

* supply, reference and electrodes: 1 mV differential at 100 Hz on 0.2 V of 50 Hz common mode
Vdd vdd 0 {vdd}
Xref vdd vref reference
Vp skinp body dc 0.3 sin(0.3 0.5m 100)
Vn skinn body dc 0 sin(0 0.5m 100 0 0 180)
Xep skinp inp electrode
Xen skinn inn electrode

* The body starts at 72 deg, so it is at its positive peak as SETTLE falls at 1 ms. Of ten release
* phases tried at ss_cold on the nominal sample (every 45 deg, then 80 and 100 deg) the peak gave
* the least tail margin and the largest h3.
Vbody body 0 dc {vdd/2} sin({vdd/2} 0.2 50 0 0 72)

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

* Extraction renumbers the core's devices, so one finger of the tail (w=1u l=4u, as drawn)
* is copied at the tail's own gate and drain voltages to read its vdsat
Etail_gate tail_gate 0 xdut.ibias 0 1
Etail_drain tail_drain 0 xdut.xa.xs1_tail 0 1
Xtail_finger tail_drain tail_gate 0 0 sg13_lv_nmos w=1u l=4u ng=1

.control
save v(out) v(skinp) v(skinn) v(xdut.xa.xs1_tail) @n.xtail_finger.nsg13_lv_nmos[vdss] v(xdut.hold)

* keep 40 ms, two whole periods of 50 Hz and four of 100 Hz, from 2.5 ms, at least 0.8 ms after HOLD falls
echo "progress: transient to 42.5 ms"
tran 20u 42.5m 2.5m
let finish = time[length(time) - 1]
if finish < 42.49e-3
  echo "Error: the run stopped at $&finish s"
  quit 1
end

* check that the shorts stay open over the record
let hold_max = vecmax(v(xdut.hold))
if hold_max > 0.1
  echo "Error: HOLD is still at $&hold_max V within the record"
  quit 1
end

* lowest tail node and tail headroom over vdsat over the record
meas tran tail_min_v min v(xdut.xa.xs1_tail)
let tail_margin = v(xdut.xa.xs1_tail) - @n.xtail_finger.nsg13_lv_nmos[vdss]
meas tran tail_margin_min min tail_margin
let tail_margin_min_mv = 1e3*tail_margin_min
echo "tail_margin_min_mv = $&tail_margin_min_mv"

* project OUT on 100 Hz, 50 Hz and 150 Hz
.include benches/projection.inc
.endc
.end
