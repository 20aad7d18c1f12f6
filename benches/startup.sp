* startup: supply ramped from 0 V in 100 us with every node at 0 V, no RF

.include circuit/lna_core.spice
.include circuit/coils.spice
.include circuit/lna.spice
.include circuit/lna_hpf.spice
.include benches/sampler_load.spice

* supply ramp behind the datasheet's lead
VDD lead 0 pwl(0 0 100u {vdd})
RLEAD lead lead_mid 0.2
LLEAD lead_mid vdd_pin 1n

* the configuration's top cell, chosen by view_hpf from its view file; a
* missing view_hpf stops ngspice, and any other value leaves no amplifier
.if (view_hpf == 1)
XLNA rfin rfout vdd_pin 0 range lna_hpf
.elseif (view_hpf == 0)
XLNA rfin rfout vdd_pin 0 range lna
.endif
XLOAD rfout 0 sampler_load
RSRC rfin 0 50

* RANGE high, rising with the supply through the driver's output resistance
VRANGE range_drive 0 pwl(0 0 100u {vdd})
RRANGE range_drive range 1k

.control
set filetype=ascii
save i(VDD) i(l.xlna.xcoils.l1)
tran 10n 130u 0 10n uic
write startup.raw i(VDD) i(l.xlna.xcoils.l1)
.endc
.end
