cm_50hz common-mode rejection at 50 Hz, 40 dB range
.include circuits/fescue_channel.spice
.include benches/fixture.inc

* supply, reference and electrodes
Vdd vdd 0 {vdd}
Xref vdd vref reference
Vbody body 0 dc {vdd/2} ac 1
Vp skinp body dc 0.3 ac 0
Vn skinn body dc 0 ac 0
Xep skinp leadp electrode
Xen skinn leadn electrode

* closed electrode paths, 1m in parallel with 1p; the further electrode is applied to the electrode path currents afterwards
Rextrap leadp inp 1m noisy=0
Cextrap leadp inp 1p
Rextran leadn inn 1m noisy=0
Cextran leadn inn 1p

* range and settle pins
Xrange range level value=0
Xsettle settle level value=0

* channel and ADC load
Xdut vdd 0 inp inn vref range settle out fescue_channel
Cadc out 0 2p

* DC hold of the virtual grounds
.include benches/hold.inc

* Accept the operating point to 10 mV and let pivots as small as the pseudo-resistors'
* conductance stand, as the other small-signal benches do. Without them source stepping
* fails at ss_cold and the transient fallback fails too.
.option vntol=1e-2 pivtol=1e-22

* Skip the first Newton pass and gmin stepping. Source stepping solved all 15 runs tried of
* both loop and common-mode benches in a fifth of the CPU time, and the figures agreed with
* gmin stepping within 0.05 dB and 0.01 deg.
.option noopiter gminsteps=0

.control
* keep the operating point of each analysis for the rest check
option keepopinfo

* Solve the operating point once before the sweeps. The first solve of a run leaves the inner
* nodes of the pseudo-resistors about 0.24 V from where every later solve puts them, which moves
* the CMRR by up to 0.02 dB, so both sweeps must start from a later solve.
op

* common mode: 1 V at the body through both closed electrode paths
ac lin 1 50 50
set body_sweep = $curplot
let common = v(out)
let body_p = -i(Vp)
let body_n = -i(Vn)

* INP electrode path alone: 1 V in series with its electrode
alter Vbody acmag=0
alter Vp acmag=1
ac lin 1 50 50
let plus = v(out)
let plus_p = -i(Vp)
let plus_n = -i(Vn)

* refuse an operating point that left OUT away from VREF, such as a transient fallback
foreach solve op1 op2 op3
  let rest = abs({$solve}.v(out) - {$solve}.v(vref))
  if rest > 0.05
    echo "Error: OUT rests $&rest V away from VREF at operating point $solve"
    quit 1
  end
end

* INN electrode path alone, by superposition: the body drives both electrode paths
let minus = {$body_sweep}.common - plus
let minus_n = {$body_sweep}.body_n - plus_n

* differential: 0.5 V on each side in opposite phase
let differential = (plus - minus)/2

* Put the further electrode of 51k in parallel with 47n into one electrode path at a time in place of its
* closed electrode path. By the substitution theorem the change dz of the path impedance is a source of
* -dz times the path current in series with that path, so the path's own transfer functions give
* the common mode without a third sweep.
let omega = 2*pi*real(frequency)
let dz = 1/(1/51k + j(omega*47n)) - 1/(1/1m + j(omega*1p))
let common_p = {$body_sweep}.common - dz*plus*{$body_sweep}.body_p/(1 + dz*plus_p)
let common_n = {$body_sweep}.common - dz*minus*{$body_sweep}.body_n/(1 + dz*minus_n)

* take the electrode path whose imbalance leaves the larger ratio
let ratio_balanced = {$body_sweep}.common/differential
let ratio_p = common_p/differential
let ratio_n = common_n/differential
let ratio = ratio_p
if abs(ratio_n) > abs(ratio_p)
  let ratio = ratio_n
  echo "electrode imbalance: 51k in parallel with 47n more in the INN electrode path, the worse one"
else
  echo "electrode imbalance: 51k in parallel with 47n more in the INP electrode path, the worse one"
end
let k = real(ratio)
let kmag = abs(ratio)
let cmrr = -20*log10(kmag)
let k_balanced = real(ratio_balanced)
let cmrr_balanced = -20*log10(abs(ratio_balanced))
echo "differential gain at 50 Hz: $&differential"
echo "balanced electrodes: k $&k_balanced, CMRR $&cmrr_balanced dB"
echo "k = $&k"
echo "k_abs = $&kmag"
echo "cmrr_db = $&cmrr"
.endc
.end
