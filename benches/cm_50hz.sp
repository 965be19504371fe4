cm_50hz common-mode rejection at 50 Hz, 40 dB range
.include circuits/fescue_channel.spice
.include benches/fixture.inc

* supply, reference and electrodes
Vdd vdd 0 {vdd}
Xref vdd vref reference
Vbody body 0 dc {vdd/2} ac 1
Vp skinp body dc 0.3 ac 0
Vn skinn body dc 0 ac 0
Xep skinp inp electrode
Xen skinn inn electrode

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

* common mode: 1 V at the body through both electrodes
ac lin 1 50 50
let common = v(out)

* differential: 0.5 V on each side in opposite phase
alter Vbody acmag=0
alter Vp acmag=0.5
alter Vn acmag=0.5
alter Vn acphase=180
ac lin 1 50 50
let differential = v(out)/(v(skinp) - v(skinn))

let ratio = ac1.common/differential
let k = real(ratio)
let kmag = abs(ratio)
let cmrr = -20*log10(kmag)
echo "differential gain at 50 Hz: $&differential"
echo "k = $&k"
echo "k_abs = $&kmag"
echo "cmrr_db = $&cmrr"
.endc
.end
