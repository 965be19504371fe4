* DC hold of the virtual grounds of channel instance Xdut
* The pseudo-resistors carry femtoampere currents below the model's current resolution at
* ss_cold, so with mismatch some samples find no operating point. An inductor across each
* one holds its zero-current point. It is noiseless, and at 1 uHz its admittance is still
* far below the pseudo-resistor's.
Lholdp xdut.vcmp xdut.xp 1e20
Lholdn xdut.vcmn xdut.xn 1e20
