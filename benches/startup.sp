startup bias start-up of the channel
.include circuits/fescue_channel.spice
.include benches/fixture.inc

* electrodes of one channel copy on supply net S
.subckt front S INP INN VREF
Xref S VREF reference
Bbody BODY 0 V=v(S)/2
Vp SKINP BODY dc 0.3
Xep SKINP INP electrode
Xen BODY INN electrode
.ends front

* steady copy, source of the conducting operating point
Vsteady vsteady 0 {vdd}
Xfs vsteady inp_s inn_s vref_s front
Xrange_s range_s level value=0
Xsettle_s settle_s level value={vdd}
Xs vsteady 0 inp_s inn_s vref_s range_s settle_s out_s fescue_channel
Cs out_s 0 2p

* fast ramp, SETTLE high for 1 ms after the ramp
Vfast vfast 0 pwl(0 0 10u {vdd})
Xff vfast inp_f inn_f vref_f front
Xrange_f range_f level value=0
Vsettle_f settle_src_f 0 pwl(0 0 10u {vdd} 1.01m {vdd} 1.011m 0)
Rsettle_f settle_src_f settle_f 1k
* hold the time step to 1 us across the release's first edges
Xsteps_f release_steps fall=1.01m
Xf vfast 0 inp_f inn_f vref_f range_f settle_f out_f fescue_channel
Cf out_f 0 2p

* Step the fast ramp in 0.25 us pieces with idle breakpoints, through which gear otherwise
* stopped with a time step too small at VREF at ss_cold.
Vgrid grid 0 pwl(0u 0 0.25u 0 0.5u 0 0.75u 0 1u 0 1.25u 0 1.5u 0 1.75u 0 2u 0 2.25u 0 2.5u 0
+ 2.75u 0 3u 0 3.25u 0 3.5u 0 3.75u 0 4u 0 4.25u 0 4.5u 0 4.75u 0 5u 0 5.25u 0 5.5u 0 5.75u 0
+ 6u 0 6.25u 0 6.5u 0 6.75u 0 7u 0 7.25u 0 7.5u 0 7.75u 0 8u 0 8.25u 0 8.5u 0 8.75u 0 9u 0
+ 9.25u 0 9.5u 0 9.75u 0 10u 0 10.25u 0 10.5u 0 10.75u 0 11u 0 11.25u 0 11.5u 0 11.75u 0 12u 0)

* slow ramp of 1 ms, SETTLE high for 0.5 ms after the ramp; both releases end before 2.3 ms
Vslow vslow 0 pwl(0 0 1m {vdd})
Xfl vslow inp_l inn_l vref_l front
Xrange_l range_l level value=0
Vsettle_l settle_src_l 0 pwl(0 0 1m {vdd} 1.5m {vdd} 1.501m 0)
Rsettle_l settle_src_l settle_l 1k
* hold the time step to 1 us across the release's first edges
Xsteps_l release_steps fall=1.5m
Xl vslow 0 inp_l inn_l vref_l range_l settle_l out_l fescue_channel
Cl out_l 0 2p

* Gear stays here for convergence through the supply ramps. The figure is the bias current,
* which no teraohm node carries.

.control
* conducting operating point of this corner
op
* IBIAS is read at the bias block's output pair, which stays schematic
let ibias_op = @n.xs.xb.xm5a.nsg13_lv_pmos[ids] + @n.xs.xb.xm5b.nsg13_lv_pmos[ids]
let out_op = v(out_s)
echo "conducting operating point: IBIAS $&ibias_op A, OUT $&out_op V"
if ibias_op < 0.2e-6
  echo "Error: the steady copy has no bias current"
  quit 1
end
let threshold = 0.9*ibias_op
let supply90 = 0.9*v(vsteady)
set threshold = "$&threshold"
set supply90 = "$&supply90"

* power-up transients
save v(vfast) v(vslow) @n.xf.xb.xm5a.nsg13_lv_pmos[ids] @n.xf.xb.xm5b.nsg13_lv_pmos[ids] @n.xl.xb.xm5a.nsg13_lv_pmos[ids] @n.xl.xb.xm5b.nsg13_lv_pmos[ids]
tran 1u 2.3m 0 2u
* A run that stops early has no IBIAS at 2.3 ms, so it gives no figure.
let finish = time[length(time) - 1]
if finish < 2.299e-3
  echo "Error: the run stopped at $&finish s"
  quit 1
end
let ibias_f = @n.xf.xb.xm5a.nsg13_lv_pmos[ids] + @n.xf.xb.xm5b.nsg13_lv_pmos[ids]
let ibias_l = @n.xl.xb.xm5a.nsg13_lv_pmos[ids] + @n.xl.xb.xm5b.nsg13_lv_pmos[ids]

* bias start-up from 90 % supply, worst of both ramps
meas tran fast_t90 when v(vfast)=$supply90 rise=1
meas tran fast_up when ibias_f=$threshold rise=last
meas tran fast_end find ibias_f at=2.3m
meas tran slow_t90 when v(vslow)=$supply90 rise=1
meas tran slow_up when ibias_l=$threshold rise=last
meas tran slow_end find ibias_l at=2.3m
if fast_end < $threshold
  echo "Error: IBIAS below 90 % of its operating point after the fast ramp"
  quit 1
end
if slow_end < $threshold
  echo "Error: IBIAS below 90 % of its operating point after the slow ramp"
  quit 1
end
let t_fast = fast_up - fast_t90
let t_slow = slow_up - slow_t90
let t_start_us = 1e6*max(t_fast, t_slow)
if t_start_us < 0
  let t_start_us = 0
end
echo "t_start_us = $&t_start_us"
.endc
.end
