* Transient projection of OUT on 100 Hz, 50 Hz and 150 Hz

* These lines are included inside a .control block after the transient, and need v(out),
* v(skinp) and v(skinn) over a record of whole 40 ms spans (two periods of 50 Hz).

* resample on the transient step and drop the closing point
linearize v(out) v(skinp) v(skinn)
let count = length(time) - 1
let half = floor(count/2)
let t = time[0,count-1]

* check that each half of the record holds whole periods of 50 Hz
let spans = 25*(time[count] - time[0])
if abs(spans - floor(spans + 0.5)) > 1e-6 or spans < 0.5 or count > 2*half
  echo "Error: the projection needs a record of whole 40 ms spans and an even point count"
  quit 1
end

* take out the means of OUT and of the inputs
let y = v(out)[0,count-1]
let x = v(skinp)[0,count-1] - v(skinn)[0,count-1]
let common = (v(skinp)[0,count-1] + v(skinn)[0,count-1])/2
let y = y - mean(y)
let x = x - mean(x)
let common = common - mean(common)

* Estimate the drift of OUT from the means of the two halves, not from a least-squares line.
* Every tone at a multiple of 50 Hz averages to zero over each half, so it leaves this
* estimate alone, whereas a least-squares slope takes up part of each tone's sine phase.
let drift = (mean(y[half,count-1]) - mean(y[0,half-1]))/(t[half] - t[0])
let y = y - drift*(t - mean(t))
let record_drift_mv = 1e3*drift*(t[half] - t[0])
echo "OUT rest level moved $&record_drift_mv mV between the halves of the record"

* find the gain at 100 Hz
let w = 2*pi*100
let in_peak = 2*sqrt(mean(x*sin(w*t))^2 + mean(x*cos(w*t))^2)
let out_peak = 2*sqrt(mean(y*sin(w*t))^2 + mean(y*cos(w*t))^2)
let gain = 20*log10(out_peak/in_peak)
echo "gain_db = $&gain"

* find the 50 Hz common mode at OUT and at the electrodes
let w50 = 2*pi*50
let common_peak = 2*sqrt(mean(common*sin(w50*t))^2 + mean(common*cos(w50*t))^2)
let cm_peak = 2*sqrt(mean(y*sin(w50*t))^2 + mean(y*cos(w50*t))^2)
let cm_50hz_mv = 1e3*cm_peak
echo "cm_50hz_mv = $&cm_50hz_mv"

* refer the common mode to the 100 Hz gain
let cmrr_db = gain + 20*log10(common_peak/cm_peak)
echo "cmrr_db = $&cmrr_db"

* find the third harmonic of the common mode, and refer it to the input peak to peak
let w150 = 2*pi*150
let h3_peak = 2*sqrt(mean(y*sin(w150*t))^2 + mean(y*cos(w150*t))^2)
let h3_150hz_mv = 1e3*h3_peak
echo "h3_150hz_mv = $&h3_150hz_mv"
let h3_in_uvpp = 2e6*h3_peak/10^(gain/20)
echo "h3_in_uvpp = $&h3_in_uvpp"
