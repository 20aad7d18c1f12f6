* Beta-helper bias mirror: holds the reference collector on IREF and drives VB1 and VBT

.subckt bias_mirror VDD GND IREF VB1 VBT

* helper gain stage, holds the reference collector near one VGS
XMN helper_drain IREF GND GND sg13_hv_nmos w=64u l=1u ng=8 as=10.4p ad=6.08p ps=70u pd=67u

* diode load, XMP mirrors it one to one
* The earlier 11 kohm load held helper_drain still while VDD moved, so a
* supply returning from 0.9 V in 10 ns put 0.75 V more on XMP's VSG and Q1
* surged to 5 mA. The diode keeps XMP's VSG with VDD whatever the edge.
XMPD helper_drain helper_drain VDD VDD sg13_hv_pmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u

* helper output, sources the VB1 sink and both base currents
XMP VB1 helper_drain VDD VDD sg13_hv_pmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u

* standing sink, 64 uA at tt, keeps XMP sourcing when Q1 base current reverses
* A diode rather than a resistor: 1/gm of about 400 ohm puts VB1's pole near
* 80 MHz, so the loop needs only a few pF of Miller capacitance.
XQSINKa VB1 VB1 GND GND npn13G2 Nx=1
XQSINKb VB1 VB1 GND GND npn13G2 Nx=1

* compensation at the reference collector, 4 pF and 1.6 kohm to GND
* With the diode load the helper stage has a gain near one, so Miller
* multiplication is gone and the reference collector is the dominant pole
* on its own. 1.6 kohm puts the crossing near 75 MHz with 75 to 80 degrees;
* without it the margin was better but Q1 overshot to 0.9 mA on restarting
* after an interruption to 0 V. 8 pF bought nothing over 4 pF here.
XCC IREF comp_mid cap_cmim w=51.6u l=51.6u
XRZ comp_mid GND GND rppd w=0.5u l=3u

* RF ground for the secondary's cold end, 5 pF keeps it under 5 ohm at cap bcs
XCVB VB1 GND cap_cmim w=57.7u l=57.7u

* VBT follows VB1 through an RC, so the tail's collector swing stays off Q1's base
* 89 ohm and 2 pF, the tail's base current drops about 0.3 mV
XRFT VB1 VBT GND rppd w=4u l=1.1u
XCFT VBT GND cap_cmim w=36.5u l=36.5u

.ends bias_mirror
