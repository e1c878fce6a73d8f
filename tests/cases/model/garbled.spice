* a capacitor whose value is not a number
.subckt cell vdd vss a
Cw0 a vss 1.5x-15
.ends cell
