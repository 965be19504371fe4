input_impedance input impedance of INP and INN at 50 Hz, 40 dB range
.include circuits/fescue_channel.spice
.include benches/fixture.inc

* supply and reference, with each input driven straight from a source and no electrode
Vdd vdd 0 {vdd}
Xref vdd vref reference
Vinp inp 0 dc {vdd/2} ac 1
Vinn inn 0 dc {vdd/2} ac 0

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

* INP driven, INN held
ac lin 1 50 50
let y = -i(vinp)
let zin_inp_mohm = 1e-6/mag(y)
let cin_inp_pf = 1e12*imag(y)/(2*pi*50)
echo "zin_inp_mohm = $&zin_inp_mohm"
echo "cin_inp_pf = $&cin_inp_pf"

* INN driven, INP held
alter @vinp[acmag] = 0
alter @vinn[acmag] = 1
ac lin 1 50 50
let y = -i(vinn)
let zin_inn_mohm = 1e-6/mag(y)
let cin_inn_pf = 1e12*imag(y)/(2*pi*50)
echo "zin_inn_mohm = $&zin_inn_mohm"
echo "cin_inn_pf = $&cin_inn_pf"
.endc
.end
