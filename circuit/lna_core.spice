* Active core of the LNA: the four blocks and the supply bypass

.include ptat_ref.spice
.include bias_mirror.spice
.include gain_stage.spice
.include buffer.spice

.subckt lna_core RFIN RFOUT RANGE VDD GND B1 VB1 C1

XREF VDD GND iref ptat_ref
XMIR VDD GND iref VB1 vbt bias_mirror
XGAIN VDD GND RANGE RFIN B1 C1 iref VB1 gain_stage
XBUF VDD GND C1 RFOUT vbt buffer

* supply bypass beside L3's return
* 4 pF undamped for the RF return of the tank and follower
XCBYP_RF VDD GND cap_cmim w=51.6u l=51.6u
* 20 pF damped by 5 ohm against the supply lead, four 5 pF MIMs because the
* kit allows at most 5625 um2 in one MIM
XCBYPa VDD bypass_mid cap_cmim w=57.7u l=57.7u
XCBYPb VDD bypass_mid cap_cmim w=57.7u l=57.7u
XCBYPc VDD bypass_mid cap_cmim w=57.7u l=57.7u
XCBYPd VDD bypass_mid cap_cmim w=57.7u l=57.7u
XRBYP bypass_mid GND GND rppd w=40u l=0.5u

.ends lna_core
