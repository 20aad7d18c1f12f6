* Active core of the LNA: the four blocks, the tank supply and its bypass

.include ptat_ref.spice
.include bias_mirror.spice
.include gain_stage.spice
.include buffer.spice

.subckt lna_core RFIN RFOUT RANGE VDD GND B1 VB1 C1 VTANK

XREF VDD GND iref ptat_ref
XMIR VDD GND iref VB1 vbt bias_mirror
XGAIN VTANK GND RANGE RFIN B1 C1 iref VB1 gain_stage
XBUF VDD GND C1 RFOUT vbt buffer

* tank supply
* The follower copies C1, and L3 ties C1 to its supply at DC, so ripple on
* that supply reaches RFOUT one to one. The gain stage and L3 therefore
* return to VTANK, fed from VDD through 330 ohm. The resistor also keeps Q1
* out of an ESD zap: a -2 kV zap into RFIN against VDD holds RFIN near
* -1.1 V while the clamp holds VDD near 2.3 V, and at 15 ohm Q1 carried
* 0.1 A. Q1's 0.25 mA drops about 80 mV across it.
XRTANK VDD VTANK GND rppd w=2u l=2.2u

* RF return of the tank, 2 pF
* Every picofarad here is recharged when the supply returns. The 20 pF that
* once sat here behind 5 ohm drew 2 mA more at a 10 ns return from 0.9 V,
* and 2 pF rather than 4 pF takes another 0.13 mA off that peak at fast_hot
* for less than 0.4 dB of gain.
XCBYP_RF VTANK GND cap_cmim w=36.5u l=36.5u

.ends lna_core
