distortion_20db distortion and rest-level drift at 100 Hz, 20 dB range, 2 pF load
.include circuits/fescue_channel.spice
.include benches/fixture.inc

* supply, reference and electrodes
Vdd vdd 0 {vdd}
Xref vdd vref reference
Vbody body 0 {vdd/2}
* The differential drive starts from a zero crossing at 1 ms, as SETTLE falls, so the released
* virtual grounds hold no signal charge and OUT swings about its rest level.
Vp skinp body dc 0.3 sin(0.3 2.5m 100 1m)
Vn skinn body dc 0 sin(0 2.5m 100 1m 0 180)
Xep skinp inp electrode
Xen skinn inn electrode

* range and settle pins
Xrange range level value={vdd}
Vsettle settle_src 0 pwl(0 {vdd} 1m {vdd} 1.001m 0)
Rsettle settle_src settle 1k
* hold the time step to 1 us across the release's first edges
Xsteps release_steps fall=1m

* channel and ADC load
Xdut vdd 0 inp inn vref range settle out fescue_channel
Cadc out 0 2p

.control
save v(out) v(skinp) v(skinn)

* output amplitudes in mV peak to peak, one transient each
foreach target 200 400 600 800
  * scale the drive for the target at a gain of 10
  let side = $target/40000
  alter @vp[sin] = [ 0.3 $&side 100 1m ]
  alter @vn[sin] = [ 0 $&side 100 1m 0 180 ]

  * keep two periods after one period of settling
  tran 20u 31m 11m
  let finish = time[length(time)-1]
  if finish < 30.9e-3
    echo "Error: the transient at $target mV peak to peak stopped early"
    quit 1
  end

  * resample whole periods and drop the closing point
  linearize v(out) v(skinp) v(skinn)
  let w = 2*pi*100
  let count = length(time) - 1
  let half = floor(count/2)
  let t = time[0,count-1]
  let x = v(skinp)[0,count-1] - v(skinn)[0,count-1]
  let y = v(out)[0,count-1]

  * Remove the creep of the rest level before the projection, because a ramp leaks into
  * every harmonic; the creep itself is reported.
  let drift = (mean(y[half,count-1]) - mean(y[0,half-1]))/(t[half] - t[0])
  let y = y - drift*(t - mean(t))
  let y = y - mean(y)

  * project onto the fundamental and the second and third harmonics
  let out_peak = 2*sqrt(mean(y*sin(w*t))^2 + mean(y*cos(w*t))^2)
  let second = 2*sqrt(mean(y*sin(2*w*t))^2 + mean(y*cos(2*w*t))^2)
  let third = 2*sqrt(mean(y*sin(3*w*t))^2 + mean(y*cos(3*w*t))^2)
  let out_vpp = 2*out_peak*1000
  let harmonic2 = 20*log10(second/out_peak)
  let harmonic3 = 20*log10(third/out_peak)
  let creep = abs(drift)*1000
  echo "out_vpp_$target = $&out_vpp"
  echo "hd2_db_$target = $&harmonic2"
  echo "hd3_db_$target = $&harmonic3"
  echo "drift_mv_per_s_$target = $&creep"
end
.endc
.end
