* brownout: VDD dips to 0.9 V for 1 us with 100 ns edges, RANGE high, no RF

.include circuit/lna_core.spice
.include circuit/coils.spice
.include circuit/lna.spice
.include benches/sampler_load.spice

* the supply lead of benches/supply.spice, with the dip ahead of it
VDD lead 0 pwl(0 {vdd} 1u {vdd} 1.1u 0.9 2.1u 0.9 2.2u {vdd})
RLEAD lead lead_mid 0.2
LLEAD lead_mid vdd_pin 1n

XLNA rfin rfout vdd_pin 0 range lna
XLOAD rfout 0 sampler_load
RSRC rfin 0 50

* RANGE from logic on the same supply
VRANGE range_drive 0 pwl(0 {vdd} 1u {vdd} 1.1u 0.9 2.1u 0.9 2.2u {vdd})
RRANGE range_drive range 1k

.control
set filetype=ascii
save i(VDD) i(l.xlna.xcoils.l1) v(vdd_pin)
tran 1n 3.4u 0 1n
write brownout.raw i(VDD) i(l.xlna.xcoils.l1) v(vdd_pin)
.endc
.end
