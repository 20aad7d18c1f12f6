* ripple: supply ripple ahead of the lead, carried to RFOUT, both ranges

.include circuit/lna_core.spice
.include circuit/coils.spice
.include circuit/lna.spice
.include benches/sampler_load.spice
.include benches/supply.spice

XSUP vdd_pin 0 supply
XLNA rfin rfout vdd_pin 0 range lna
XLOAD rfout 0 sampler_load

RSRC rfin 0 50

VRANGE range_drive 0 dc {vdd}
RRANGE range_drive range 1k

.control
set filetype=ascii
save v(xsup.lead) v(vdd_pin) v(rfout)

* the ripple is the supply source's own AC, ahead of the lead
alter @v.xsup.vsupply[acmag]=1
ac dec 50 1e6 20e9
write ripple_hi.raw v(xsup.lead) v(vdd_pin) v(rfout)
alter VRANGE dc=0
ac dec 50 1e6 20e9
write ripple_lo.raw v(xsup.lead) v(vdd_pin) v(rfout)
.endc
.end
