* Common-base input stage with transformer gm-boost, LC tank and range shunt

.subckt gain_stage VDD GND RANGE E1 B1 C1 IREF VB1

* input device, eight Nx = 1 units
* Eight instances average the kit's per-instance area error (3.5 % sigma);
* together they have Nx = 8's rb and capacitances.
XQ1a C1 B1 E1 GND npn13G2 Nx=1
XQ1b C1 B1 E1 GND npn13G2 Nx=1
XQ1c C1 B1 E1 GND npn13G2 Nx=1
XQ1d C1 B1 E1 GND npn13G2 Nx=1
XQ1e C1 B1 E1 GND npn13G2 Nx=1
XQ1f C1 B1 E1 GND npn13G2 Nx=1
XQ1g C1 B1 E1 GND npn13G2 Nx=1
XQ1h C1 B1 E1 GND npn13G2 Nx=1

* mirror reference, four units drawn among Q1's eight
* The bias mirror's helper holds their collector on IREF. Four units against
* eight give about 6 % sigma of current ratio, where one unit against one
* Nx = 8 instance gave 14 %.
* Self-heating is off on these four: with it on, ngspice's operating point
* at slow_cold fails on their thermal nodes, and they warm by only 0.3 K.
* Their emitters go straight to GND. L1's 1 ohm drops 0.25 mV under Q1,
* about 1 % of its current, which an rppd of 2 ohm would only mirror at
* 100 um of width.
XQRa IREF VB1 GND GND npn13G2 Nx=1
XQRb IREF VB1 GND GND npn13G2 Nx=1
XQRc IREF VB1 GND GND npn13G2 Nx=1
XQRd IREF VB1 GND GND npn13G2 Nx=1

* base damping
* L2's leakage inductance in Q1's base turns into negative resistance at the
* emitter above the band (Zin -196 + j108 ohm at 31.6 GHz). 30 fF makes the
* base capacitive there, and 100 ohm damps its resonance with the leakage.
* 20 fF left |S11| at 0.92 near 24 GHz at fast_hot; 30 fF keeps it under
* 0.8. In band the network adds a little boost and about 0.03 dB of NF.
XRDMP B1 damp_mid GND rppd w=2u l=0.5u
XCDMP damp_mid GND cap_cmim w=4.47u l=4.47u

* input tuning, 21 fF, with the pad diodes' 54 fF it resonates L1 with Q1
* emitter capacitance at 7.875 GHz; 3.2 to 4.2 um moved S11 by 0.1 dB
XCIN E1 GND cap_cmim w=3.7u l=3.7u

* tank capacitor, 66 fF, makes up L3 = 2 nH to about 200 fF with the drawn
* core's parasitics and the switch's drain
XCT C1 VDD cap_cmim w=6.6u l=6.6u

* de-Q, 970 ohm with the coil's 990 ohm gives a high-range Rp near 490 ohm;
* a lower Rp cost 0.3 dB of NF at the hot crossings
XRDQ C1 VDD GND rppd w=1u l=3.5u

* range inverter, drives the switch gate from the rails
XINVP gate RANGE VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XINVN gate RANGE GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* low-range shunt: C1, coupling MIM, switch, rppd, GND
* 1 pF keeps the branch resistive at 7.875 GHz (20 ohm against about 230)
XCSH C1 shunt_top cap_cmim w=25.8u l=25.8u
* 25 ohm on at tt, 45 ohm at ss, 105 C and 1.35 V; at 60u the 50 to 90 ohm
* spread alone moved the step by 1 dB
XSW shunt_top gate shunt_bot GND sg13_hv_nmos w=120u l=0.45u ng=12 as=27.9p ad=22.8p ps=160.6u pd=124.6u
* 203 ohm centres the step over the corners and crossings
XRSH shunt_bot GND GND rppd w=2u l=1.3u
* 19.4 kohm holds the MIM/drain node at GND through a supply ramp
XRHOLD shunt_top GND GND rppd w=0.5u l=38u

.ends gain_stage
