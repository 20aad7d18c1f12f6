* brownout: VDD interrupted to {depth} for {length} with {edge} edges, RANGE high, no RF

.include circuit/lna_core.spice
.include circuit/coils.spice
.include circuit/lna.spice
.include benches/sampler_load.spice

* one interruption of the family; the rows choose depth, edge and length
.param depth=0.9 edge=100n length=1u

* the supply lead of benches/supply.spice, with the interruption ahead of it
VDD lead 0 pwl(0 {vdd} 1u {vdd} {1u+edge} {depth} {1u+edge+length} {depth} {1u+2*edge+length} {vdd})
RLEAD lead lead_mid 0.2
LLEAD lead_mid vdd_pin 1n

XLNA rfin rfout vdd_pin 0 range lna
XLOAD rfout 0 sampler_load
RSRC rfin 0 50

* RANGE from logic on the same supply
VRANGE range_drive 0 pwl(0 {vdd} 1u {vdd} {1u+edge} {depth} {1u+edge+length} {depth} {1u+2*edge+length} {vdd})
RRANGE range_drive range 1k

* The longest interruption of the family ends at 2.2 us, and Q1 is read
* 1 us after that.
.control
set filetype=ascii
save i(VDD) i(l.xlna.xcoils.l1) v(lead) v(xlna.xesd.trig)
tran 1n 3.4u 0 1n
write brownout.raw i(VDD) i(l.xlna.xcoils.l1) v(lead) v(xlna.xesd.trig)
.endc
.end
