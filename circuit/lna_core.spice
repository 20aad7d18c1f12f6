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
* return to VTANK, fed from VDD through 15 ohm, which also damps the lead:
* with the bypass straight on VDD the lead rang near 1 GHz with a Q of 1.6
* to 2.1. At 20 ohm the lead's resonance with VDD's own capacitance would
* reach a Q of 1 once VDD carries 1.5 pF more (a clamp, say); at 15 ohm it
* takes about 2.5 pF. About 0.3 mA of Q1's current drops 4 mV across it.
XRTANK VDD VTANK GND rppd w=40u l=2u

* bypass of the tank supply
* 4 pF undamped for the RF return of the tank
XCBYP_RF VTANK GND cap_cmim w=51.6u l=51.6u
* 20 pF behind 5 ohm, the tank's return as it was on VDD (24 pF straight
* raised the gain by 0.7 dB and the step to 11.6 dB at fast_hot); four
* 5 pF MIMs because the kit allows at most 5625 um2 in one MIM
XCBYPa VTANK bypass_mid cap_cmim w=57.7u l=57.7u
XCBYPb VTANK bypass_mid cap_cmim w=57.7u l=57.7u
XCBYPc VTANK bypass_mid cap_cmim w=57.7u l=57.7u
XCBYPd VTANK bypass_mid cap_cmim w=57.7u l=57.7u
XRBYP bypass_mid GND GND rppd w=40u l=0.5u

.ends lna_core
