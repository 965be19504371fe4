Common-mode shifter block testbench

Vdd vdd 0 {vdd}

* Stand in for the bias block with a 10:1 mirror
XMBIAS pbias pbias vdd vdd sg13_lv_pmos w=5u l=10u ng=1
Ibias pbias 0 0.5u

* Hold the inputs at mid-rail
Vref vref 0 {vdd/2}
Vout out 0 {vdd/2}

* Measure the follower current
Vss vss 0 0

Xdut vdd vss pbias vref out vcmp vcmn fescue_cmshift

* Load each output as in the channel, held in settle
* With SETTLE low at ss_cold, XP and XN hang on currents below the PSP resolution, and the
* operating point often fails to a transient one that leaves them near 0 V.
Vsettle settle 0 {vdd}
Xloadp vdd 0 xp vcmp settle settle ibias fescue_pseudores
Xloadn vdd 0 xn vcmn settle settle ibias fescue_pseudores
* Stand in for the amplifier's 1 uA IBIAS diode, which biases the weak hold replicas
Iamp 0 ibias 1u
XMB0 ibias ibias 0 0 sg13_lv_nmos w=4u l=4u ng=4
Cxp xp 0 24p
Cxn xn 0 24p

* Probe the output conductance
Iprobep 0 vcmp dc 0 ac 1
Iproben 0 vcmn dc 0 ac 0

.control
echo "progress: operating point"
op
let offset_mv = abs(v(xp) - v(vcmp))*1e3 + abs(v(xn) - v(vcmn))*1e3

* Stop on a failed operating point
if offset_mv > 1
  echo "Error: operating point failed, XP and XN $&offset_mv mV from the followers"
end

let vsh_p = v(vcmp) - v(vref)
let vsh_n = v(vcmn) - v(out)
let vsh_p_mv = vsh_p*1e3
let vsh_n_mv = vsh_n*1e3
let vsh_mismatch_mv = (vsh_p - vsh_n)*1e3
let i_total = abs(i(vss))
let i_follower_na = i_total/2*1e9
let headroom_mv = (v(vdd) - 0.1 - v(vcmp) - 0.1)*1e3

echo "vsh_p_mv = $&vsh_p_mv"
echo "vsh_n_mv = $&vsh_n_mv"
echo "vsh_mismatch_mv = $&vsh_mismatch_mv"
echo "i_follower_na = $&i_follower_na"
echo "headroom_mv = $&headroom_mv"

echo "progress: output conductance of the VCMP follower"
ac lin 1 10 10
let gout_p_us = 1/mag(v(vcmp))*1e6
echo "gout_p_us = $&gout_p_us"

echo "progress: output conductance of the VCMN follower"
alter iprobep acmag = 0
alter iproben acmag = 1
ac lin 1 10 10
let gout_n_us = 1/mag(v(vcmn))*1e6
echo "gout_n_us = $&gout_n_us"
.endc
.end
