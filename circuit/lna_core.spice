* Active core of the LNA: the four blocks, supply bypass and wire loads

.subckt lna_core RFIN RFOUT RANGE VDD GND B1 VB1 C1

XREF VDD GND iref ptat_ref
XMIR VDD GND iref VB1 vbt bias_mirror
XGAIN VDD GND RANGE RFIN B1 C1 gain_stage
XBUF VDD GND C1 RFOUT vbt buffer

* supply bypass beside L3's return
* 4 pF undamped for the RF return of the tank and follower
XCBYP_RF VDD GND cap_cmim w=51.6u l=51.6u
* 20 pF damped by 5 ohm against the supply lead
XCBYP VDD bypass_mid cap_cmim w=115.5u l=115.5u
XRBYP bypass_mid GND GND rppd w=40u l=0.5u

* estimated wire loads between blocks
CW_RFIN RFIN GND 10f
CW_C1 C1 GND 10f
CW_VB1 VB1 GND 5f
CW_OUT RFOUT GND 10f

.ends lna_core
