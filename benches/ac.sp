* ac: gain, match and 5.8 GHz rejection in both ranges, sampler load at RFOUT

.include circuit/lna_core.spice
.include circuit/coils.spice
.include circuit/lna.spice
.include circuit/lna_hpf.spice
.include benches/sampler_load.spice
.include benches/supply.spice

XSUP vdd_pin 0 supply
* the configuration's top cell, chosen by view_hpf from its view file; a
* missing view_hpf stops ngspice, and any other value leaves no amplifier
.if (view_hpf == 1)
XLNA rfin rfout vdd_pin 0 range lna_hpf
.elseif (view_hpf == 0)
XLNA rfin rfout vdd_pin 0 range lna
.endif
XLOAD rfout 0 sampler_load

* antenna, 1 V EMF through 50 ohm
VSRC src 0 dc 0 ac 1
RSRC src rfin 50

* RANGE through the driver's output resistance
VRANGE range_drive 0 dc {vdd}
RRANGE range_drive range 1k

.control
set filetype=ascii
save v(rfin) v(rfout)

* The range is changed with alter, not alterparam and reset, so both runs
* see the same mismatch sample.
let range_high = @VRANGE[dc]
ac lin 313 0.5e9 20e9
write ac_hi.raw v(rfin) v(rfout)
alter VRANGE dc=0
ac lin 313 0.5e9 20e9
write ac_lo.raw v(rfin) v(rfout)

* high range again, must repeat the first run exactly
alter VRANGE dc=$&range_high
ac lin 313 0.5e9 20e9
write ac_hi_again.raw v(rfin) v(rfout)

* high range on the WLAN and ISM bands, 25 MHz steps
ac lin 141 2.4e9 5.9e9
write ac_stop.raw v(rfin) v(rfout)
.endc
.end
