.subckt coil a b
L1 a mid 8.68n $ 132 ohm at 2.42 GHz
R1 mid b 3.8 $ DC resistance, about 3.5 mm of 10 um TopMetal2 at 11 mohm per square
R2 a b 1367 $ skin and substrate loss at the wanted line, Q 8 at 2.42 GHz together with R1
.ends coil
