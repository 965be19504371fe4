input_impedance common-mode and differential input impedance at 50 Hz, 40 dB range
.include circuits/fescue_channel.spice
.include benches/fixture.inc

* supply and reference, with the inputs driven straight from sources and no electrodes
Vdd vdd 0 {vdd}
Xref vdd vref reference
Vcommon common 0 dc {vdd/2} ac 1
Vinp inp common dc 0 ac 0
Vinn inn common dc 0 ac 0

* range and settle pins
Xrange range level value=0
Xsettle settle level value=0

* channel and ADC load
Xdut vdd 0 inp inn vref range settle out fescue_channel
Cadc out 0 2p

* DC hold of the virtual grounds
.include benches/hold.inc

* Accept the operating point to 10 mV, as in the AC benches, for the teraohm virtual grounds
.option vntol=1e-2 pivtol=1e-22

.control
op
let rest = abs(v(out) - v(vref))
if rest > 0.05
  echo "Error: OUT rests $&rest V away from VREF at the operating point"
  quit 1
end

* drive both inputs together from Vcommon
ac lin 1 50 50
let drive = mag(v(common))
echo "common-mode drive $&drive V at both inputs"
let inp_admittance = -i(vinp)/v(common)
let inn_admittance = -i(vinn)/v(common)
let pair = inp_admittance + inn_admittance
let zin_cm_mohm = 1e-6/mag(pair)
let cin_cm_pf = 1e12*imag(pair)/(2*pi*50)
let zin_cm_inp_mohm = 1e-6/mag(inp_admittance)
let cin_cm_inp_pf = 1e12*imag(inp_admittance)/(2*pi*50)
let zin_cm_inn_mohm = 1e-6/mag(inn_admittance)
let cin_cm_inn_pf = 1e12*imag(inn_admittance)/(2*pi*50)
echo "zin_cm_mohm = $&zin_cm_mohm"
echo "cin_cm_pf = $&cin_cm_pf"
echo "zin_cm_inp_mohm = $&zin_cm_inp_mohm"
echo "cin_cm_inp_pf = $&cin_cm_inp_pf"
echo "zin_cm_inn_mohm = $&zin_cm_inn_mohm"
echo "cin_cm_inn_pf = $&cin_cm_inn_pf"

* drive INP and INN in opposite phase, 0.5 V each about the DC level
alter @vcommon[acmag] = 0
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac lin 1 50 50
let drive = mag(v(inp) - v(inn))
echo "differential drive $&drive V between INP and INN"
if abs(drive - 1) > 1e-3
  echo "Error: the inputs are not driven in opposite phase"
  quit 1
end

* Take the differential current as half the difference of the pin currents. The pins load
* the drive unequally, so the common part of their currents returns through ground.
let inp_current = -i(vinp)
let inn_current = -i(vinn)
let admittance = (inp_current - inn_current)/2/(v(inp) - v(inn))
let zin_diff_mohm = 1e-6/mag(admittance)
let cin_diff_pf = 1e12*imag(admittance)/(2*pi*50)
echo "zin_diff_mohm = $&zin_diff_mohm"
echo "cin_diff_pf = $&cin_diff_pf"

* each pin's own share in opposite phase
let zin_diff_inp_mohm = 1e-6*mag(v(inp))/mag(inp_current)
let zin_diff_inn_mohm = 1e-6*mag(v(inn))/mag(inn_current)
echo "zin_diff_inp_mohm = $&zin_diff_inp_mohm"
echo "zin_diff_inn_mohm = $&zin_diff_inn_mohm"
.endc
.end
