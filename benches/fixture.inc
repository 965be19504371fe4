* Electrode and reference fixture

* ECG electrode, 51k in parallel with 47n, in series with 1k
.subckt electrode SKIN PAD
R1 SKIN MID 51k noisy=0
C1 SKIN MID 47n
R2 MID PAD 1k noisy=0
.ends electrode

* Mid-rail reference through 10k, with about 1 pF of the VREF pin, pad and route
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

* Idle breakpoints every 1 us for 25 us from a fall of SETTLE (parameter fall), which hold the
* time step across the settle-switch driver's edges and SSN's fall, 5 to 15 us later over the
* corners. Across SSN's fall trap took steps of up to 2 us, and ngspice stopped with a time step
* too small at VREF in 6 of 10 runs of a tran_40db deck at tt; with these breakpoints, in none.
.subckt release_steps fall=1m
V1 G 0 pwl(0 0 1u 0 2u 0 3u 0 4u 0 5u 0 6u 0 7u 0 8u 0 9u 0 10u 0 11u 0 12u 0 13u 0 14u 0
+ 15u 0 16u 0 17u 0 18u 0 19u 0 20u 0 21u 0 22u 0 23u 0 24u 0 25u 0) td={fall}
R1 G 0 1k noisy=0
.ends release_steps
