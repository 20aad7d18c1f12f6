* Lumped coil models for the LNA: input transformer L1/L2 and tank coil L3
* Each coil is its winding's DC resistance, an inner inductance and a
* skin-effect section (Rx parallel to Lx, corner at 1 GHz) in series. The
* section is sized so that the coil has its stated inductance and a Q of 10
* at 7.875 GHz, where it adds most of Rx; below 100 MHz, where an ESD zap
* lives, Lx shorts it and the coil is its DC resistance. Every resistor makes
* thermal noise in .noise.

.subckt coils RFIN B1 VB1 C1 VTANK GND

* primary, in Q1 emitter, 1.5 nH, 1.0 ohm DC
L1 RFIN l1_skin 1.4835n
RX1 l1_skin l1_dc 6.526
LX1 l1_skin l1_dc 1.0386n
R1 l1_dc GND 1.0

* secondary, 2.3 nH, 1.5 ohm DC, dot at VB1 so that B1 swings against RFIN
* n = 1.24: the base network's resonance above the band adds boost,
* and with 3 nH the drawn core's input sat near 28 ohm
L2 VB1 l2_skin 2.2746n
RX2 l2_skin l2_dc 10.040
LX2 l2_skin l2_dc 1.5979n
R2 l2_dc B1 1.5

K12 L1 L2 0.7

* tank coil, 2.0 nH, 1.3 ohm DC, returned to the filtered tank supply
L3 C1 l3_skin 1.9779n
RX3 l3_skin l3_dc 8.735
LX3 l3_skin l3_dc 1.3902n
R3 l3_dc VTANK 1.3

.ends coils

* Coils of the front trap filter, the same model, Q = 10 at 7.875 GHz

.subckt hpf_coils RFIN OUT TRAP GND

* series trap coil, 0.35 nH, 0.23 ohm DC
LF1 RFIN lf1_skin 0.3461n
RXF1 lf1_skin lf1_dc 1.526
LXF1 lf1_skin lf1_dc 0.2428n
RF1 lf1_dc OUT 0.23

* shunt trap coil, 8 nH, 5.2 ohm DC
LF2 RFIN lf2_skin 7.9118n
RXF2 lf2_skin lf2_dc 34.93
LXF2 lf2_skin lf2_dc 5.5593n
RF2 lf2_dc TRAP 5.2

.ends hpf_coils
