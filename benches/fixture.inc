* Electrode and reference fixture

* ECG electrode, 51k in parallel with 47n, in series with 1k
.subckt electrode SKIN PAD
R1 SKIN MID 51k noisy=0
C1 SKIN MID 47n
R2 MID PAD 1k noisy=0
.ends electrode

* Mid-rail reference through 10k, with the VREF pin's 1 pF
* Without the capacitance the range decode's fast edges made VREF stiff, and ngspice stopped
* with a time step too small as SSN or HOLD fell.
.subckt reference VDD REF
B1 SRC 0 V=v(VDD)/2
R1 SRC REF 10k noisy=0
C1 REF 0 1p
.ends reference

* Static logic level through 1k
.subckt level PIN value=0
V1 SRC 0 {value}
R1 SRC PIN 1k noisy=0
.ends level
