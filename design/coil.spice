.subckt coil a b
* Q of 8 at 2.42 GHz: 7 nH is 106 ohm there, so 13.3 ohm in series
L1 a mid 7n
R1 mid b 13.3
.ends coil
