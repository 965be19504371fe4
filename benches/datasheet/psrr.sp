psrr supply rejection at 50 Hz and 1 kHz, both ranges
.include circuits/fescue_channel.spice
.include benches/fixture.inc

* supply, quiet reference and electrodes
* VREF comes from its own source, so the figures are the channel's own and not the fixture's
* mid-rail divider, which would put half the supply ripple on OUT.
Vdd vdd 0 dc {vdd} ac 1
Vref vref 0 {vdd/2}
Vbody body 0 {vdd/2}
Vp skinp body dc 0.3 ac 0
Vn skinn body dc 0 ac 0 180

* 40 dB copy
Xep40 skinp inp40 electrode
Xen40 skinn inn40 electrode
Xrange40 range40 level value=0
Xsettle40 settle40 level value=0
Xdut vdd 0 inp40 inn40 vref range40 settle40 out40 fescue_channel
Cadc40 out40 0 2p

* 20 dB copy
Xep20 skinp inp20 electrode
Xen20 skinn inn20 electrode
Xrange20 range20 level value={vdd}
Xsettle20 settle20 level value=0
Xdut20 vdd 0 inp20 inn20 vref range20 settle20 out20 fescue_channel
Cadc20 out20 0 2p

* DC hold of the virtual grounds of both copies
.include benches/hold.inc
Lholdp20 xdut20.vcmp xdut20.xp 1e20
Lholdn20 xdut20.vcmn xdut20.xn 1e20

* Accept the operating point to 10 mV, as in the AC benches, for the teraohm virtual grounds
.option vntol=1e-2 pivtol=1e-22

.control
* refuse an operating point that left OUT away from VREF
op
let rest40 = abs(v(out40) - v(vref))
let rest20 = abs(v(out20) - v(vref))
if rest40 > 0.05 or rest20 > 0.05
  echo "Error: OUT rests away from VREF at the operating point"
  quit 1
end

* supply to OUT
ac lin 3 50 1k
let supply40 = mag(v(out40))
let supply20 = mag(v(out20))
set supply_plot = $curplot

* differential input to OUT
alter @vdd[acmag] = 0
alter @vp[acmag] = 0.5
alter @vn[acmag] = 0.5
ac lin 3 50 1k
let gain40 = mag(v(out40)/(v(skinp) - v(skinn)))
let gain20 = mag(v(out20)/(v(skinp) - v(skinn)))

* input-referred rejection
let psrr40 = 20*log10(gain40/{$supply_plot}.supply40)
let psrr20 = 20*log10(gain20/{$supply_plot}.supply20)
meas ac psrr_50hz_40db_db find psrr40 at=50
meas ac psrr_1khz_40db_db find psrr40 at=1k
meas ac psrr_50hz_20db_db find psrr20 at=50
meas ac psrr_1khz_20db_db find psrr20 at=1k
.endc
.end
