loop_20db loop gain of the channel, 20 dB range, Tian probe at OUT
.include benches/fixture.inc

* supply, reference and electrodes
Vdd vdd 0 {vdd}
Xref vdd vref reference
Vbody body 0 {vdd/2}
Vp skinp body dc 0.3
Vn skinn body dc 0
Xep skinp inp electrode
Xen skinn inn electrode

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

* Tian probe as two ports: a voltage port between the amplifier and OUT, and a port that
* drives the amplifier output through 1 F. Each port keeps its 1k reference resistance in series
* at DC too, which is harmless because OUT draws no DC current. The capacitor keeps the second
* port off the operating point, and neither injection depends on its value: no current flows in
* it while the port is open, and the injected current passes it whole.
Vprobe out amp_out dc 0 portnum 1 z0 1k
Vinject inject 0 dc 0 portnum 2 z0 1k
Cinject inject amp_out 1

* DC path of the virtual grounds for the operating point. The pseudo-resistors carry
* femtoampere currents below the model's current resolution at ss_cold, so a large inductor
* across each one holds their zero-current point. It is open at every frequency of the sweep,
* and it is noiseless.
Ldcp vcmp xp 1e20
Ldcn vcmn xn 1e20

* Accept the operating point to 10 mV and let pivots as small as the pseudo-resistors'
* conductance stand, as the other small-signal benches do.
.option vntol=1e-2 pivtol=1e-22

* Skip the first Newton pass and gmin stepping. Source stepping solved all 15 runs tried of
* both loop and common-mode benches in a fifth of the CPU time, and the figures agreed with
* gmin stepping within 0.05 dB and 0.01 deg.
.option noopiter gminsteps=0

* Tie every node to ground through 10 POhm, because one mismatch sample at ff_hot (seed 11) found
* no operating point on the extracted core without it. That is 3000 times the pseudo-resistors'
* value when hot, and the phase margin of that sample reads 82.36 deg with it or with gmin=1e-12.
.option rshunt=1e16

.control
* The S-parameter analysis solves the operating point once and then drives each port in turn,
* where two .ac runs would solve it twice.
option keepopinfo
sp dec 40 10 100meg

* refuse an operating point that left OUT away from VREF, such as a transient fallback
let rest = abs(op1.v(out) - op1.v(vref))
if rest > 0.05
  echo "Error: OUT rests $&rest V away from VREF at the operating point"
  quit 1
end

* Tian's two injections from the port admittances: 1 V across the probe with the amplifier
* output open, then 1 A into the amplifier output with the probe shorted
let va = -y_2_1/y_2_2
let vb = va + 1
let iload = y_1_2/y_2_2
let tv = -va/vb
let ti = (1 - iload)/iload
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
* record the response for the datasheet's curves
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop
* meas has no sp type and ngspice crashes on one; the ac type reads the same sweep
meas ac f_cross when loop_db=0 fall=last
meas ac phase_cross find loop_deg at=f_cross
let pm = 180 + phase_cross
echo "pm_deg = $&pm"
.endc
.end
