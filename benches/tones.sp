* tones: one large 7.875 GHz tone from 50 ohm, in the range that {high} selects

.include circuit/lna_core.spice
.include circuit/coils.spice
.include circuit/lna.spice
.include benches/sampler_load.spice
.include benches/supply.spice

* KLU: Sparse keeps the pivot order of its first factorization, which on
* the extracted core left from 1000 to 10000 fill-ins by corner and netlist
* and up to four times the factor time.
.option klu

XSUP vdd_pin 0 supply
XLNA rfin rfout vdd_pin 0 range lna
XLOAD rfout 0 sampler_load

* the range of this run, also written to the raw file for the post script
.param high=1
VRANGE range_drive 0 dc {high*vdd}
RRANGE range_drive range 1k
VTAG range_tag 0 {high}

* antenna from 20 ns: -25 dBm (35.6 mV peak EMF) in the high range,
* -15 dBm (112 mV) in the low range
* The amplitude is a sum, not a braced ternary: {high ? 35.6m : 112m} gave
* no tone at all at high = 1 in ngspice 45.
BSRC src 0 v = ({high}*35.6m + (1-{high})*112m) * sin(2*pi*7.875e9*time) * (time > 20n ? 1 : 0)
RSRC src rfin 50

.control
set filetype=ascii
save v(range_tag) v(xlna.vb1) i(l.xlna.xcoils.l1) v(xlna.c1) v(xlna.b1) v(rfin)
tran 2p 120n 0 2p
write tones.raw v(range_tag) v(xlna.vb1) i(l.xlna.xcoils.l1) v(xlna.c1) v(xlna.b1) v(rfin)
.endc
.end
