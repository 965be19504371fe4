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

* core nodes under both names
* Extraction flattens the core, so stage 1's TAIL is xs1_tail there and xs1.tail on the
* schematic. Each probe ties both names to ground through 1 TOhm and adds them, so the name
* that is missing reads 0 V. The 1 TOhm loads a real node by about 1 pA.
.subckt probe EXTRACTED SCHEMATIC LEVEL
Rextracted EXTRACTED 0 1e12
Rschematic SCHEMATIC 0 1e12
Elevel LEVEL 0 value={v(EXTRACTED) + v(SCHEMATIC)}
.ends probe
Xprobe_tail xdut.xa.xs1_tail xdut.xa.xs1.tail tail_level probe
Xprobe_f1 xdut.xa.xs1_f1 xdut.xa.xs1.f1 f1_level probe
Xprobe_f2 xdut.xa.xs1_f2 xdut.xa.xs1.f2 f2_level probe
Xprobe_c1 xdut.xa.xs1_c1 xdut.xa.xs1.c1 c1_level probe
Xprobe_n2 xdut.xa.xs23_n2 xdut.xa.xs23.n2 n2_level probe

* Extraction renumbers the core's devices, so one finger of the tail (w=1u l=4u, as drawn)
* is copied at the tail's own gate and drain voltages to read its vdsat
Etail_gate tail_gate 0 xdut.ibias 0 1
Etail_drain tail_drain 0 tail_level 0 1
Xtail_finger tail_drain tail_gate 0 0 sg13_lv_nmos w=1u l=4u ng=1

* shifter copy with OUT held 0.4 V above VREF, fed by the channel's own PBIAS
Eshift_out shift_out 0 vref 0 1
Vshift_swing shift_high shift_out 0.4
Xshift vdd 0 xdut.pbias vref shift_high shift_vcmp shift_vcmn fescue_cmshift
Rshift_load shift_vcmn shift_vcmp 1e15

.control
op
let n1 = v(xdut.xa.n1)
let tail_vds = v(tail_level)
let offset = 1e3*(v(out) - v(vref))
echo "n1_v = $&n1"
echo "tail_v = $&tail_vds"
echo "output_offset_mv = $&offset"

* tail headroom over vdsat, none when neither name of TAIL is in the core
let tail_vdsat = @n.xtail_finger.nsg13_lv_nmos[vdss]
let tail_margin = 1e3*(tail_vds - tail_vdsat)
echo "tail vdsat: $&tail_vdsat V"
if tail_vds < 1e-3
  echo "Error: TAIL is found under neither name"
else
  echo "tail_margin_mv = $&tail_margin"
end

* VCMN source headroom over vdsat with OUT at VREF + 0.4 V
let shift_vds = abs(@n.xshift.xmsn.nsg13_lv_pmos[vds])
let shift_vdsat = abs(@n.xshift.xmsn.nsg13_lv_pmos[vdss])
let shift_margin = 1e3*(shift_vds - shift_vdsat)
echo "VCMN source at OUT = VREF + 0.4 V: Vds $&shift_vds V, vdsat $&shift_vdsat V"
echo "shift_margin_mv = $&shift_margin"

* node levels, for the record only
let n1_level = v(xdut.xa.n1)
let out_level = v(out)
echo "node levels in V: TAIL $&tail_level, F1 $&f1_level, F2 $&f2_level, C1 $&c1_level, N1 $&n1_level, N2 $&n2_level, OUT $&out_level"
.endc
.end
