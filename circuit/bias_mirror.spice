* Beta-helper bias mirror: holds the reference collector on IREF and drives VB1 and VBT

.subckt bias_mirror VDD GND IREF VB1 VBT

* helper gain stage, holds the reference collector near one VGS
* 11 kohm load, about 70 uA. The load's current is what lifts helper_drain
* after a supply dip: with 22 kohm it slewed at about the 6 mV/ns of a
* 100 ns return from 0.9 V, the loop railed and Q1 surged to 1.7 mA.
XMN helper_drain IREF GND GND sg13_hv_nmos w=64u l=1u ng=8 as=10.4p ad=6.08p ps=70u pd=67u
XRLD VDD helper_drain GND rppd w=0.5u l=21.5u

* helper output, sources the VB1 sink and both base currents
XMP VB1 helper_drain VDD VDD sg13_hv_pmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u

* standing sink, 64 uA at tt, keeps XMP sourcing when Q1 base current reverses
* A diode rather than a resistor: 1/gm of about 400 ohm puts VB1's pole near
* 80 MHz, so the loop needs only a few pF of Miller capacitance.
XQSINKa VB1 VB1 GND GND npn13G2 Nx=1
XQSINKb VB1 VB1 GND GND npn13G2 Nx=1

* Miller compensation across the helper stage, 4 pF
* The four reference units give the loop a shelf above the Miller zero
* whose level follows the nulling resistor. With the helper stage at twice
* its first current, 4.2 kohm left the crossing on the shelf near 110 MHz
* (62 to 68 degrees); 3.2 kohm brings it back to about 70 MHz and stays well
* above 1/gm of XMN. Every supply edge drives C dV/dt into IREF, so 4 pF
* rather than 6 pF also trims Q1's surge after a dip.
XCC IREF comp_mid cap_cmim w=51.6u l=51.6u
XRZ comp_mid helper_drain GND rppd w=0.5u l=6u

* RF ground for the secondary's cold end, 5 pF keeps it under 5 ohm at cap bcs
XCVB VB1 GND cap_cmim w=57.7u l=57.7u

* VBT follows VB1 through an RC, so the tail's collector swing stays off Q1's base
* 89 ohm and 2 pF, the tail's base current drops about 0.3 mV
XRFT VB1 VBT GND rppd w=4u l=1.1u
XCFT VBT GND cap_cmim w=36.5u l=36.5u

.ends bias_mirror
