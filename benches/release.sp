release OUT before and after SETTLE falls, 40 dB range
.include circuits/fescue_channel.spice
.include benches/fixture.inc

.options method=trap

* supply, reference and electrodes
Vdd vdd 0 {vdd}
Xref vdd vref reference
Vbody body 0 {vdd/2}
Vp skinp body dc 0.3
Vn skinn body dc 0
Xep skinp inp electrode
Xen skinn inn electrode

* range and settle pins
* SETTLE is high at the operating point and falls at 0.1 ms; the release timer drops HOLD about
* 0.5 ms later.
Xrange range level value=0
Vsettle settle_src 0 pwl(0 {vdd} 0.1m {vdd} 0.101m 0)
Rsettle settle_src settle 1k

* hold the time step to 1 us across the release's first edges
Xsteps release_steps fall=0.1m

* channel and ADC load
Xdut vdd 0 inp inn vref range settle out fescue_channel
Cadc out 0 2p

.control
save v(out) v(vref) v(xdut.hold) i(vp) i(vn)
tran 1u 1.8m 0 2u
let finish = time[length(time) - 1]
if finish < 1.799e-3
  echo "Error: the run stopped at $&finish s"
  quit 1
end

* Refuse a start from the transient fallback of the operating point, which leaves the
* electrode capacitors charged, so that their current moves OUT for milliseconds.
let electrode_pa = 1e12*(abs(i(vp)[0]) + abs(i(vn)[0]))
if electrode_pa > 10
  echo "Error: $&electrode_pa pA in the electrodes at the start, no DC operating point"
  quit 1
end

* HOLD's fall opens the shorts; the released offset is read 1 ms after it
meas tran t_open when v(xdut.hold)=0.6 fall=1
let hold_us = 1e6*(t_open - 0.1m)
echo "hold_us = $&hold_us"
let t_read = t_open + 1m
if t_read > 1.8e-3
  echo "Error: HOLD fell at $&t_open s, too late for a read 1 ms after it"
  quit 1
end
let t_from = t_read - 10u

* held offset just before SETTLE falls, and the offset 1 ms after the shorts open
let offset = v(out) - v(vref)
meas tran held_v avg offset from=0.09m to=0.1m
meas tran released_v avg offset from=$&t_from to=$&t_read
let held_mv = 1e3*held_v
let release_offset_mv = 1e3*abs(released_v)
let release_shift_mv = 1e3*abs(released_v - held_v)
echo "held_mv = $&held_mv"
echo "release_offset_mv = $&release_offset_mv"
echo "release_shift_mv = $&release_shift_mv"
.endc
.end
