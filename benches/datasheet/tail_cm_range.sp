tail_cm_range 50 Hz common mode at which the tail leaves saturation, 40 dB range
.include circuits/fescue_channel.spice
.include benches/fixture.inc

* Use trapezoidal integration, as in tran_40db_cm200, so both benches read the same tail.
.options method=trap

* Solve the operating point by dynamic gmin stepping. At ss_cold source stepping fails, and the
* transient operating point that follows leaves the pair off.
.options gminsteps=1

* Skip the first Newton pass, as in the runs that found the worst phase. From the Newton
* operating point one ss_cold sample stopped with a time step too small as HOLD fell.
.options noopiter

* supply, reference and electrodes
Vdd vdd 0 {vdd}
Xref vdd vref reference
Vmid mid 0 {vdd/2}
Vp skinp body dc 0.3
Vn skinn body dc 0
Xep skinp inp electrode
Xen skinn inn electrode

* The body's 50 Hz is at its positive peak as SETTLE falls at 1 ms, the worst release phase
* found for tran_40db_cm200.
Vbody body mid dc 0 sin(0 0.1 50 0 0 72)

* range and settle pins
Xrange range level value=0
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
save v(xdut.xa.xs1_tail) @n.xtail_finger.nsg13_lv_nmos[vdss] v(xdut.hold)

* search interval of the common-mode peak in V; the top is tried first
set low = 0.05
set high = 0.45
set target = 0.45
let run = 0
let passed = 0

* one run at the top, then five halvings
while run < 6
  alter @vbody[sin] = [ 0 $target 50 0 0 72 ]
  tran 20u 22.5m 2.5m
  let finish = time[length(time)-1]
  if finish < 22.49e-3
    echo "Error: the transient at $target V peak stopped early"
    quit 1
  end
  let hold_max = vecmax(v(xdut.hold))
  if hold_max > 0.1
    echo "Error: HOLD is still at $&hold_max V within the record"
    quit 1
  end

  * least tail Vds over vdsat over one whole period from 1 ms after HOLD falls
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
      let passed = 1
    else
      set high = "$target"
    end
  end

  * next amplitude at the middle of the interval
  let middle = ($low + $high)/2
  set target = "$&middle"
  let run = run + 1
end

* A search in which no amplitude kept the tail in saturation has no figure.
if run eq 6
  if passed eq 0
    echo "Error: the tail leaves saturation at every amplitude tried, down to $high V peak"
    quit 1
  end
  let cm_tail_peak_v = ($low + $high)/2
  echo "cm_tail_peak_v = $&cm_tail_peak_v"
end
.endc
.end
