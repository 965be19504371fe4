open_loop DC gain of the amplifier with its channel load
.include benches/fixture.inc

* supply, bias and reference
Vdd vdd 0 {vdd}
Xbias vdd 0 ibias pbias fescue_bias
Xref vdd vref reference

* DC loop through a shifter, so OUT rests at VREF as in the channel
Xshift vdd 0 pbias vref out vcmp vcmn fescue_cmshift
Vac inp vcmp dc 0 ac 1
Lloop vcmn inn 1e12
Cloop inn 0 1

* channel load: virtual-ground capacitance, feedback unit and ADC
Cinp inp 0 24p
Cinn inn 0 24p
Cfb out inn 0.2p
Cadc out 0 2p

Xdut vdd 0 inp inn out ibias fescue_amp

.control
op
let rest = v(out) - v(vref)
echo "OUT rests $&rest V from VREF"
ac dec 10 1m 100meg
let gain = db(v(out)/v(inp,inn))
meas ac a0_db find gain at=1m
.endc
.end
