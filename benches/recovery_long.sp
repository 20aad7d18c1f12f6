* recovery_long: 50 ns burst at 0 dBm and 7.875 GHz, then the -50 dBm tone, high range

.include circuit/lna_core.spice
.include circuit/coils.spice
.include circuit/lna.spice
.include benches/sampler_load.spice
.include benches/supply.spice

XSUP vdd_pin 0 supply
XLNA rfin rfout vdd_pin 0 range lna
XLOAD rfout 0 sampler_load

* antenna: 2 mV peak EMF (-50 dBm) throughout, 632 mV (0 dBm) from 16 to 66 ns
* The burst's envelope has 50 ps edges, so the EMF has no step.
VENV envelope 0 pwl(0 2m 15.975n 2m 16.025n 632m 65.975n 632m 66.025n 2m)
BSRC src 0 v = v(envelope) * sin(2*pi*7.875e9*time)
RSRC src rfin 50

VRANGE range_drive 0 dc {vdd}
RRANGE range_drive range 1k

.control
set filetype=ascii
save v(rfin) v(rfout) v(xlna.c1) i(l.xlna.xcoils.l1)
tran 1p 400n 0 2p
write recovery_long.raw v(rfin) v(rfout) v(xlna.c1) i(l.xlna.xcoils.l1)
.endc
.end
