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

* Hold the step to 1 us across SSN's fall and 2 us across HOLD's fall with idle breakpoints.
* Without them trap stopped with a time step too small at VREF in 5 of 20 samples at ss_cold
* and 1 of 20 at ff_hot.
Vgrid grid 0 pwl(0.100m 0 0.101m 0 0.102m 0 0.103m 0 0.104m 0 0.105m 0 0.106m 0 0.107m 0
+ 0.108m 0 0.109m 0 0.110m 0 0.111m 0 0.112m 0 0.113m 0 0.114m 0 0.115m 0 0.116m 0 0.117m 0
+ 0.118m 0 0.119m 0 0.120m 0 0.121m 0 0.122m 0 0.123m 0 0.124m 0 0.125m 0 0.126m 0 0.127m 0
+ 0.128m 0 0.129m 0 0.130m 0 0.520m 0 0.522m 0 0.524m 0 0.526m 0 0.528m 0 0.530m 0 0.532m 0
+ 0.534m 0 0.536m 0 0.538m 0 0.540m 0 0.542m 0 0.544m 0 0.546m 0 0.548m 0 0.550m 0 0.552m 0
+ 0.554m 0 0.556m 0 0.558m 0 0.560m 0 0.562m 0 0.564m 0 0.566m 0 0.568m 0 0.570m 0 0.572m 0
+ 0.574m 0 0.576m 0 0.578m 0 0.580m 0 0.582m 0 0.584m 0 0.586m 0 0.588m 0 0.590m 0 0.592m 0
+ 0.594m 0 0.596m 0 0.598m 0 0.600m 0 0.602m 0 0.604m 0 0.606m 0 0.608m 0 0.610m 0 0.612m 0
+ 0.614m 0 0.616m 0 0.618m 0 0.620m 0 0.622m 0 0.624m 0 0.626m 0 0.628m 0 0.630m 0 0.632m 0
+ 0.634m 0 0.636m 0 0.638m 0 0.640m 0)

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
