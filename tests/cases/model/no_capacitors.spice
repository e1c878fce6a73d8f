* no capacitor at all
.subckt cell vdd vss a
Rw0 a vss 10
.ends cell
