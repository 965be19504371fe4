tail_cm_range 50 Hz common mode at which the tail leaves saturation, 40 dB range
.include circuits/fescue_channel.spice
.include benches/fixture.inc

* supply, reference and electrodes, with 50 Hz common mode at the body from 1 ms
Vdd vdd 0 {vdd}
Xref vdd vref reference
Vmid mid 0 {vdd/2}
Vbody body mid dc 0 sin(0 0.1 50 1m)
Vp skinp body dc 0.3
Vn skinn body dc 0
Xep skinp inp electrode
Xen skinn inn electrode

* range and settle pins
Xrange range level value=0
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
save v(xdut.xa.xs1_tail) @n.xtail_finger.nsg13_lv_nmos[vdss]

* search interval of the common-mode peak in V; the top is tried first
set low = 0.05
set high = 0.45
set target = 0.45
let run = 0

* one run at the top, then five halvings
while run < 6
  alter @vbody[sin] = [ 0 $target 50 1m ]
  tran 10u 22m 1m
  let finish = time[length(time)-1]
  if finish < 21.9e-3
    echo "Error: the transient at $target V peak stopped early"
    quit 1
  end

  * least tail Vds over vdsat over one whole period
  let margin = v(xdut.xa.xs1_tail) - @n.xtail_finger.nsg13_lv_nmos[vdss]
  let margin_min_mv = 1e3*vecmin(margin)
  echo "common mode $target V peak: least tail margin $&margin_min_mv mV"

  if run eq 0
    if margin_min_mv > 0
      echo "the tail stays in saturation up to $target V peak, the top of the search"
      break
    end
  else
    if margin_min_mv > 0
      set low = "$target"
    else
      set high = "$target"
    end
  end

  * next amplitude at the middle of the interval
  let middle = ($low + $high)/2
  set target = "$&middle"
  let run = run + 1
end

if run eq 6
  let cm_tail_peak_v = ($low + $high)/2
  echo "cm_tail_peak_v = $&cm_tail_peak_v"
end
.endc
.end
