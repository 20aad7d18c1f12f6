* range_edges: RANGE falls with the shunt node charged, then rises again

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

* A supply ramp can leave the MIM/switch node near 0.9 VDD while RANGE is high.
* The node is named as in the extracted core, where the gain stage's net
* shunt_top becomes xgain_shunt_top.
.ic v(xlna.xcore.xgain_shunt_top)={0.9*vdd}

* RANGE: 1 to 0 at 2 ns, back to 1 at 40 ns
VRANGE range_drive 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 40n 0 40.1n {vdd})
RRANGE range_drive range 1k

* antenna, no signal
RSRC rfin 0 50

.control
set filetype=ascii
save v(rfout)
tran 2p 80n 0 2p
write range_edges.raw v(rfout)
.endc
.end
