loop_release_40db loop gain in the release states of SETTLE, 40 dB range, Tian probe at OUT
.include benches/fixture.inc

* supply, reference and electrodes
Vdd vdd 0 {vdd}
Xref vdd vref reference
Vbody body 0 {vdd/2}
Vp skinp body dc 0.3
Vn skinn body dc 0
Xep skinp inp electrode
Xen skinn inn electrode

* range, settle, range-unit and hold pins
* SETTLE is low and HOLD high, so each settle switch sits in its weak state. The range units
* start at VREF (one feedback unit), the state that lasts until the shorts open.
Xrange range level value=0
Xsettle settle level value=0
Xhold hold level value={vdd}
Xssn ssn level value=0

* channel blocks as in fescue_channel, with the probe between the amplifier and OUT
Xbias vdd 0 ibias pbias fescue_bias
Xamp vdd 0 xp xn amp_out ibias fescue_amp
Xarray vdd 0 inp inn xp xn out vref range ssn fescue_caparray
Xresp vdd 0 xp vcmp settle hold ibias fescue_pseudores
Xresn vdd 0 xn vcmn settle hold ibias fescue_pseudores
Xshift vdd 0 pbias vref out vcmp vcmn fescue_cmshift
Cadc out 0 2p

* Hold each virtual ground at its shifter output for the operating point, which at ss_cold
* stops on the weak switches alone. At 10 Hz the inductors are 1e21 Ohm beside 300 MOhm.
Ldcp vcmp xp 1e20
Ldcn vcmn xn 1e20

* Tian probe
Vprobe out amp_out dc 0 ac 1
Iprobe 0 amp_out dc 0 ac 0

.control
* refuse an operating point that left OUT away from VREF, such as a transient fallback
op
let rest = abs(v(out) - v(vref))
if rest > 0.05
  echo "Error: OUT rests $&rest V away from VREF at the operating point"
  quit 1
end
let supply = v(vdd)

* weak switches with one feedback unit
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
let pm_one = 180 + phase_cross
echo "pm_one_deg = $&pm_one"

* weak switches with ten feedback units, the few microseconds before SSN falls
alter @v.xssn.v1[dc] = op1.supply
alter Vprobe acmag=1
alter Iprobe acmag=0
ac dec 40 10 100meg
let va = v(amp_out)
let vb = v(out)
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 10 100meg
let iload = -i(Vprobe)
let tv = -ac3.va/ac3.vb
let ti = (1 - iload)/iload
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac f_cross when loop_db=0 fall=last
meas ac phase_cross find loop_deg at=f_cross
let pm_ten = 180 + phase_cross
echo "pm_ten_deg = $&pm_ten"

* the worse of the two states
let pm = ac2.pm_one
if pm_ten < pm
  let pm = pm_ten
end
echo "pm_deg = $&pm"
.endc
.end
