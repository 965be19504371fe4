ac_20db closed-loop response, 20 dB range
.include circuits/fescue_channel.spice
.include benches/fixture.inc

* supply, reference and electrodes
Vdd vdd 0 {vdd}
Xref vdd vref reference
Vbody body 0 {vdd/2}
Vp skinp body dc 0.3 ac 0.5
Vn skinn body dc 0 ac 0.5 180
Xep skinp inp electrode
Xen skinn inn electrode

* range and settle pins
Xrange range level value={vdd}
Xsettle settle level value=0

* channel and ADC load
Xdut vdd 0 inp inn vref range settle out fescue_channel
Cadc out 0 2p

* DC hold of the virtual grounds
.include benches/hold.inc

* The virtual grounds settle through teraohm pseudo-resistors on femtoampere currents,
* below the model's current resolution at ss_cold, so accept the operating point to 10 mV
* and let pivots as small as their conductance stand.
.option vntol=1e-2 pivtol=1e-22

.control
* refuse an operating point that left OUT away from VREF, such as a transient fallback
op
let rest = abs(v(out) - v(vref))
if rest > 0.05
  echo "Error: OUT rests $&rest V away from VREF at the operating point"
  quit 1
end

ac dec 20 1u 10meg
* record the response for the datasheet's curves
set wr_singlescale
set wr_vecnames
wrdata response.txt v(out) v(skinp) v(skinn)
let gain = db(v(out)/(v(skinp)-v(skinn)))
meas ac gain_100hz_db find gain at=100
.endc
.end
