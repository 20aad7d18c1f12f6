* Beta-helper bias mirror: Q1 base voltage VB1 and buffer tail gate VBT from IREF

.subckt bias_mirror VDD GND IREF VB1 VBT

* reference device, Q1 is 8 of these
XQR IREF VB1 ref_emit GND npn13G2 Nx=1
* 8 x L1's 7.42 ohm, so QR sees the same emitter drop as Q1
XRER ref_emit GND GND rppd w=4u l=0.64u

* helper gain stage, holds the reference collector near one VGS
XMN helper_drain IREF GND GND sg13_hv_nmos w=8u l=1u ng=2 as=1.44p ad=0.76p ps=10.7u pd=8.76u
XRLD VDD helper_drain GND rppd w=0.5u l=86u

* helper output, sources the VB1 sink and both base currents
XMP VB1 helper_drain VDD VDD sg13_hv_pmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u

* standing sink, keeps XMP sourcing when Q1 base current reverses
* A diode rather than a resistor: 1/gm of about 400 ohm puts VB1's pole near
* 100 MHz, so the loop needs only a few pF of Miller capacitance.
XQSINK VB1 VB1 GND GND npn13G2 Nx=2

* Miller compensation across the helper stage, 3 pF
XCC IREF comp_mid cap_cmim w=44.7u l=44.7u
* nulling resistor, 9.5 kohm is above 1/gm of XMN at every corner, so the
* Miller zero sits in the left half plane
XRZ comp_mid helper_drain GND rppd w=0.5u l=18u

* RF ground for the secondary's cold end, 5 pF keeps it under 5 ohm at cap bcs
XCVB VB1 GND cap_cmim w=57.7u l=57.7u

* VBT follows VB1 through an RC, so the tail's collector swing stays off Q1's base
* 90 ohm drops 0.2 mV of tail base current
XRFT VB1 VBT GND rppd w=4u l=1.1u
XCFT VBT GND cap_cmim w=36.5u l=36.5u

* estimated wire loads
CW_REF IREF GND 5f
CW_HD helper_drain GND 5f
CW_VB1 VB1 GND 10f
CW_VBT VBT GND 5f

.ends bias_mirror
