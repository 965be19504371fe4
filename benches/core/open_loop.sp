open_loop DC gain of the drawn amplifier core alone, with its channel load
.include benches/fixture.inc

* supply, bias current and reference
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Xref vdd vref reference

* DC loop through two PMOS followers as in the channel's shifter, so OUT rests at VREF
Isp vdd vcmp 50n
Isn vdd vcmn 50n
XMFP 0 vref vcmp vcmp sg13_lv_pmos w=28u l=2u ng=4
XMFN 0 out vcmn vcmn sg13_lv_pmos w=28u l=2u ng=4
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
