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
* that supply reaches RFOUT at unity. The gain stage and L3 therefore return
* to VTANK, fed from VDD through 20 ohm, which also damps the supply lead:
* with the bypass straight on VDD the lead rang at 1 GHz with a Q near 1.7.
* About 0.3 mA of Q1's current drops 6 mV across it.
XRTANK VDD VTANK GND rppd w=40u l=2.8u

* bypass of the tank supply
* 4 pF undamped for the RF return of the tank
XCBYP_RF VTANK GND cap_cmim w=51.6u l=51.6u
* 20 pF behind 5 ohm, which sets the tank's return loss as before; four
* 5 pF MIMs because the kit allows at most 5625 um2 in one MIM
XCBYPa VTANK bypass_mid cap_cmim w=57.7u l=57.7u
XCBYPb VTANK bypass_mid cap_cmim w=57.7u l=57.7u
XCBYPc VTANK bypass_mid cap_cmim w=57.7u l=57.7u
XCBYPd VTANK bypass_mid cap_cmim w=57.7u l=57.7u
XRBYP bypass_mid GND GND rppd w=40u l=0.5u

.ends lna_core
