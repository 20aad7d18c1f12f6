* tran: whole LNA in transient, 7.875 GHz tone at -40 dBm, RANGE stepped 1 to 0 at 20 ns

.include circuit/lna_core.spice
.include circuit/coils.spice
.include circuit/lna.spice
.include benches/sampler_load.spice
.include benches/supply.spice

XSUP vdd_pin 0 supply
XLNA rfin rfout vdd_pin 0 range lna
XLOAD rfout 0 sampler_load

* -40 dBm available from 50 ohm is 6.32 mV peak EMF
VSRC src 0 dc 0 sin(0 6.32m 7.875e9)
RSRC src rfin 50

* RANGE falls at 20 ns with a 100 ps edge, through the driver's output resistance
VRANGE range_drive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
RRANGE range_drive range 1k

.control
set filetype=ascii
save v(rfin) v(rfout)
tran 1p 30n 0 2p
write tran.raw v(rfin) v(rfout)
.endc
.end
