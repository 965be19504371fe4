loop_20db_100k loop gain of the channel, 20 dB range, 100 kOhm source resistance, Tian probe at OUT
.include benches/fixture.inc

* supply, reference and a plain 100 kOhm source on each input
Vdd vdd 0 {vdd}
Xref vdd vref reference
Vbody body 0 {vdd/2}
Vp skinp body dc 0.3
Vn skinn body dc 0
Rsp skinp inp 100k noisy=0
Rsn skinn inn 100k noisy=0

* range and settle pins
Xrange range level value={vdd}
Xsettle settle level value=0

* channel blocks as in fescue_channel, with the probe between the amplifier and OUT
* SETTLE is static here, so HOLD and the range units follow it and the release timer is left out
Xbias vdd 0 ibias pbias fescue_bias
Xamp vdd 0 xp xn amp_out ibias fescue_amp
Xarray vdd 0 inp inn xp xn out vref range settle fescue_caparray
Xresp vdd 0 xp vcmp settle settle ibias fescue_pseudores
Xresn vdd 0 xn vcmn settle settle ibias fescue_pseudores
Xshift vdd 0 pbias vref out vcmp vcmn fescue_cmshift
Cadc out 0 2p

* Tian probe
Vprobe out amp_out dc 0 ac 1
Iprobe 0 amp_out dc 0 ac 0

* DC path of the virtual grounds for the operating point. The pseudo-resistors carry
* femtoampere currents below the model's current resolution at ss_cold, so a large inductor
* across each one holds their zero-current point. It is open at every frequency of the sweep,
* and it is noiseless.
Ldcp vcmp xp 1e20
Ldcn vcmn xn 1e20

* Accept the operating point to 10 mV and let pivots as small as the pseudo-resistors'
* conductance stand, as the other small-signal benches do.
.option vntol=1e-2 pivtol=1e-22

.control
* refuse an operating point that left OUT away from VREF, such as a transient fallback
op
let rest = abs(v(out) - v(vref))
if rest > 0.05
  echo "Error: OUT rests $&rest V away from VREF at the operating point"
  quit 1
end

ac dec 40 10 100meg
let va = v(amp_out)
let vb = v(out)
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 10 100meg
let iload = -i(Vprobe)
let tv = -ac1.va/ac1.vb
let ti = (1 - iload)/iload
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac f_cross when loop_db=0 fall=last
meas ac phase_cross find loop_deg at=f_cross
let pm = 180 + phase_cross
echo "pm_deg = $&pm"
.endc
.end
