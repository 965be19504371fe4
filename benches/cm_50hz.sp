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

* further electrode of 51k in parallel with 47n, switched into one lead at a time; 1m is a closed lead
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

.control
* refuse an operating point that left OUT away from VREF, such as a transient fallback
op
let rest = abs(v(out) - v(vref))
if rest > 0.05
  echo "Error: OUT rests $&rest V away from VREF at the operating point"
  quit 1
end

* common mode: 1 V at the body through both electrodes, balanced and with the further electrode in each lead
ac lin 1 50 50
let common = v(out)
alter Rextrap 51k
alter Cextrap 47n
ac lin 1 50 50
let common_p = v(out)
alter Rextrap 1m
alter Cextrap 1p
alter Rextran 51k
alter Cextran 47n
ac lin 1 50 50
let common_n = v(out)
alter Rextran 1m
alter Cextran 1p

* differential: 0.5 V on each side in opposite phase
alter Vbody acmag=0
alter Vp acmag=0.5
alter Vn acmag=0.5
alter Vn acphase=180
ac lin 1 50 50
let differential = v(out)/(v(skinp) - v(skinn))

* take the electrode lead whose imbalance leaves the larger ratio
let ratio_balanced = ac1.common/differential
let ratio_p = ac2.common_p/differential
let ratio_n = ac3.common_n/differential
let ratio = ratio_p
if abs(ratio_n) > abs(ratio_p)
  let ratio = ratio_n
  echo "electrode imbalance: 51k in parallel with 47n more in the INN lead, the worse one"
else
  echo "electrode imbalance: 51k in parallel with 47n more in the INP lead, the worse one"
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
