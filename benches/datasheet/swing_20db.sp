swing_20db output range at 100 Hz, 20 dB range, 2 pF load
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
save v(out) v(skinp) v(skinn) v(vdd)

* search state, output amplitudes in V peak to peak
set low = 0.1
set high = 0
set target = 0.1
set reference = 0
set failed = 0
let run = 0

* run the small-signal reference, a ceiling run, then halve the interval eight times
while run < 10
  * scale the drive for the target at a gain of 10
  let side = $target/40
  alter @vp[sin] = [ 0.3 $&side 100 1m ]
  alter @vn[sin] = [ 0 $&side 100 1m 0 180 ]

  * keep two periods after one period of settling
  tran 20u 31m 11m
  let finish = time[length(time)-1]
  if finish < 30.9e-3
    echo "Error: the transient at $target V peak to peak stopped early"
    set failed = 1
    break
  end

  * resample whole periods and drop the closing point
  linearize v(out) v(skinp) v(skinn) v(vdd)
  let w = 2*pi*100
  let count = length(time) - 1
  let half = floor(count/2)
  let t = time[0,count-1]
  let x = v(skinp)[0,count-1] - v(skinn)[0,count-1]
  let y = v(out)[0,count-1]
  let top = vecmax(y)
  let bottom = vecmin(y)
  let supply = mean(v(vdd))

  * A large swing rectifies in the DC path of the virtual grounds, so the rest level of OUT
  * creeps during the window. Remove that drift before the projection, because a ramp
  * leaks into every harmonic.
  let drift = (mean(y[half,count-1]) - mean(y[0,half-1]))/(t[half] - t[0])
  let y = y - drift*(t - mean(t))
  let y = y - mean(y)

  * project onto the fundamental and the second and third harmonics
  let in_peak = 2*sqrt(mean(x*sin(w*t))^2 + mean(x*cos(w*t))^2)
  let out_peak = 2*sqrt(mean(y*sin(w*t))^2 + mean(y*cos(w*t))^2)
  let second = 2*sqrt(mean(y*sin(2*w*t))^2 + mean(y*cos(2*w*t))^2)
  let third = 2*sqrt(mean(y*sin(3*w*t))^2 + mean(y*cos(3*w*t))^2)
  let gain = 20*log10(out_peak/in_peak)
  let out_vpp = 2*out_peak
  let harmonic2 = 20*log10(second/out_peak)
  let harmonic3 = 20*log10(third/out_peak)
  let headroom = supply - top

  * compare with the reference and narrow the interval
  let drop = 0
  if run > 0
    let drop = $reference - gain
  end
  if abs(drop) <= 0.1
    set verdict = "within the limit"
    set low = "$target"
    set range = "$&out_vpp"
    set range_drop = "$&drop"
    set range_hd2 = "$&harmonic2"
    set range_hd3 = "$&harmonic3"
  else
    set verdict = "beyond the limit"
    set high = "$target"
  end
  if run = 0
    set reference = "$&gain"
    set verdict = "reference"
  end

  * report the run
  echo "run $&run target $target Vpp, OUT $&out_vpp Vpp from $&bottom V to $&top V ($&headroom V below VDD)"
  echo "run $&run gain $&gain dB, drop $&drop dB, HD2 $&harmonic2 dB, HD3 $&harmonic3 dB, drift $&drift V/s, $verdict"

  * Clipping at the rails costs the fundamental little (0.1 dB with about 4.5 % of the peak cut
  * off), so the limit can lie above VDD peak to peak. The search starts from a ceiling at
  * 1.25 VDD, and stops without a figure if even that stays within the limit.
  if run = 1
    if abs(drop) <= 0.1
      echo "Error: the ceiling at $target V peak to peak is still within 0.1 dB"
      set failed = 1
      break
    end
  end

  * choose the next target
  if run = 0
    let next = 1.25*supply
  else
    let next = ($low + $high)/2
  end
  set target = "$&next"
  let run = run + 1
end

* print the largest amplitude within 0.1 dB and its figures
if $failed = 0
  let width = $high - $low
  echo "interval $low to $high V peak to peak after the last run, width $&width V"
  echo "out_range_vpp = $range"
  echo "gain_drop_db = $range_drop"
  echo "hd2_db = $range_hd2"
  echo "hd3_db = $range_hd3"
end
.endc
.end
