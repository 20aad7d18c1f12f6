* Pad protection of RFIN and VDD: diodes from RFIN to the rails and an RC-triggered supply clamp

.subckt esd RFIN VDD GND

* RFIN to the rails, the kit's 2 kV diodes
* About 21 fF (to VDD, reverse biased by the supply) and 33 fF (to GND) at
* RFIN, taken out of the input MIM. The 4 kV pair would need about 75 fF,
* more than the match has to give.
XDUP VDD RFIN GND diodevdd_2kv
XDDN VDD RFIN GND diodevss_2kv

* clamp trigger, 206 kohm and 8 pF, 1.6 us
* The tester's capacitor takes about 1 us to fall below 3 V, so the clamp
* must stay on that long; a 70 ns constant let VDD climb to 4.65 V near
* 100 ns. A supply that returns from a dip in 100 ns leaves this node up to
* 0.75 V below VDD, which the trigger inverter must read as high.
XRT VDD rc GND rppd w=0.5u l=50u b=7
XCT rc GND cap_cmim w=73u l=73u

* trigger inverter
* 200 um charges the clamp gates within about a nanosecond; with 100 um VDD
* overshot to 2.7 V on the zap's first edge at slow_cold. 80 um of NMOS
* holds the gates down while rc lags a returning supply.
XTP trig rc VDD VDD sg13_hv_pmos w=200u l=0.45u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
XTN trig rc GND GND sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* clamp, 8 x 500 um
* 4000 um holds VDD near 2.4 V at the zap's 1.2 A peak, under the hv
* devices' 3.0 V.
XMC1 VDD trig GND GND sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u
XMC2 VDD trig GND GND sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u
XMC3 VDD trig GND GND sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u
XMC4 VDD trig GND GND sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u
XMC5 VDD trig GND GND sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u
XMC6 VDD trig GND GND sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u
XMC7 VDD trig GND GND sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u
XMC8 VDD trig GND GND sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u

.ends esd
