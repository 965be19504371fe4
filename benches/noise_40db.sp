noise_40db input-referred noise, 40 dB range
.include circuits/fescue_channel.spice
.include benches/fixture.inc

* supply, reference and electrodes; fixture resistors are noiseless
Vdd vdd 0 {vdd}
Xref vdd vref reference
Vbody body 0 {vdd/2}
Vp skinp body dc 0.3 ac 1
Vn skinn body dc 0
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

noise v(out) Vp dec 50 1 1k
* record the response for the datasheet's curves
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise.txt inoise_spectrum
setplot noise2
let vn = inoise_total*1e6
echo "vn_in_uvrms = $&vn"
.endc
.end
