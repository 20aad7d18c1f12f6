* Lumped coil models for the LNA: input transformer L1/L2 and tank coil L3
* Each coil has Q = 10 at 7.875 GHz from a series resistor R = 2 pi f L / Q, which also
* sets its DC resistance and makes thermal noise in .noise.

.subckt coils RFIN B1 VB1 C1 VTANK GND

* primary, in Q1 emitter
L1 RFIN l1_loss 1.5n
R1 l1_loss GND 7.42

* secondary, dot at VB1 so that B1 swings against RFIN
* 2.3 nH, n = 1.24: the base network's resonance above the band adds boost,
* and with 3 nH the drawn core's input sat near 28 ohm
L2 VB1 l2_loss 2.3n
R2 l2_loss B1 11.38

K12 L1 L2 0.7

* tank coil
L3 C1 l3_loss 2.0n
R3 l3_loss VTANK 9.90

.ends coils
