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

* Hold the step to a few us across the SSN edge (1.000 to 1.032 ms) and the HOLD edge (1.40 to
* 1.62 ms) with idle breakpoints. Without them a 20 us step across HOLD's fall stopped 2 of 20
* mismatch samples at ss_cold with "timestep too small" at VREF.
Vgrid grid 0 pwl(0 0 1000u 0 1002u 0 1004u 0 1006u 0 1008u 0 1010u 0 1012u 0 1014u 0 1016u 0
+ 1018u 0 1020u 0 1022u 0 1024u 0 1026u 0 1028u 0 1030u 0 1032u 0 1400u 0 1404u 0 1408u 0
+ 1412u 0 1416u 0 1420u 0 1424u 0 1428u 0 1432u 0 1436u 0 1440u 0 1444u 0 1448u 0 1452u 0
+ 1456u 0 1460u 0 1464u 0 1468u 0 1472u 0 1476u 0 1480u 0 1484u 0 1488u 0 1492u 0 1496u 0
+ 1500u 0 1504u 0 1508u 0 1512u 0 1516u 0 1520u 0 1524u 0 1528u 0 1532u 0 1536u 0 1540u 0
+ 1544u 0 1548u 0 1552u 0 1556u 0 1560u 0 1564u 0 1568u 0 1572u 0 1576u 0 1580u 0 1584u 0
+ 1588u 0 1592u 0 1596u 0 1600u 0 1604u 0 1608u 0 1612u 0 1616u 0 1620u 0)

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
