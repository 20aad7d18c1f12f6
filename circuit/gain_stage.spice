* Common-base input stage with transformer gm-boost, LC tank and range shunt

.subckt gain_stage VDD GND RANGE E1 B1 C1

* input device
* Nx = 8 halves rb against Nx = 4 and runs at the 8:1 mirror density
XQ1 C1 B1 E1 GND npn13G2 Nx=8

* input tuning, resonates L1 with Q1 emitter capacitance at 7.875 GHz
XCIN E1 GND cap_cmim w=7u l=7u

* tank capacitor, makes up L3 = 2 nH to about 200 fF with the parasitics
XCT C1 VDD cap_cmim w=9u l=9u

* de-Q, sets high-range Rp near 450 ohm with the coil's 990 ohm
XRDQ C1 VDD GND rppd w=1u l=2.2u

* range inverter, drives the switch gate from the rails
XINVP gate RANGE VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XINVN gate RANGE GND GND sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* low-range shunt: C1, coupling MIM, switch, rppd, GND
* 1 pF keeps the branch resistive at 7.875 GHz (20 ohm against 200)
XCSH C1 shunt_top cap_cmim w=25.8u l=25.8u
* 60u gives about 50 ohm on at 1.35 V, small against the rppd
XSW shunt_top gate shunt_bot GND sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
* 140 ohm sets the low-range Rp about a third of the high range
XRSH shunt_bot GND GND rppd w=2u l=1.0u
* holds the MIM/drain node at GND through a supply ramp
XRHOLD shunt_top GND GND rppd w=0.5u l=38u

* estimated wire loads
CW_C1 C1 GND 10f
CW_E1 E1 GND 5f
CW_SH shunt_top GND 5f

.ends gain_stage
