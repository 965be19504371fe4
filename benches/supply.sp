supply idle current of the channel
.include circuits/fescue_channel.spice
.include benches/fixture.inc

* supply, reference and electrodes
Vdd vdd 0 {vdd}
Xref vdd vref reference
Vbody body 0 {vdd/2}
Vp skinp body dc 0.3 sin(0.3 0.5m 100)
Vn skinn body dc 0 sin(0 0.5m 100 0 0 180)
Xep skinp inp electrode
Xen skinn inn electrode

* range and settle pins
Xrange range level value=0
* SETTLE is held high for the first 1 ms, as after power-up
Vsettle settle_src 0 pwl(0 {vdd} 1m {vdd} 1.001m 0)
Rsettle settle_src settle 1k
* hold the time step to 1 us across the release's first edges
Xsteps release_steps fall=1m

* channel and ADC load
Xdut vdd 0 inp inn vref range settle out fescue_channel
Cadc out 0 2p

.control
tran 10u 3.5m
* A run that stops early would average a short window, so it gives no figure.
let finish = time[length(time) - 1]
if finish < 3.499e-3
  echo "Error: the run stopped at $&finish s"
  quit 1
end
meas tran idd_mean avg i(Vdd) from=1.5m to=3.5m
let idd = -idd_mean*1e6
echo "idd_ua = $&idd"
.endc
.end
