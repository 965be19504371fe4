op_point operating point of the amplifier inside the channel
.include circuits/fescue_channel.spice
.include benches/fixture.inc

* supply, reference and electrodes
Vdd vdd 0 {vdd}
Xref vdd vref reference
Vbody body 0 {vdd/2}
Vp skinp body dc 0.3
Vn skinn body dc 0
Xep skinp inp electrode
Xen skinn inn electrode

* SETTLE high, so the virtual grounds are held by the settle switches; with no DC current
* through the pseudo-resistors the operating point is the same as with SETTLE low
Xrange range level value=0
Xsettle settle level value={vdd}

* channel and ADC load
Xdut vdd 0 inp inn vref range settle out fescue_channel
Cadc out 0 2p

.control
op
let n1 = v(xdut.xa.n1)
let tail = v(xdut.xa.xs1_tail)
let offset = 1e3*(v(out) - v(vref))
echo "n1_v = $&n1"
echo "tail_v = $&tail"
echo "output offset against VREF: $&offset mV"
.endc
.end
