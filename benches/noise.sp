* noise: IEEE noise figure in the high range, sampler load at RFOUT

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

* The source resistor is noiseless, and its 290 K noise is added in the
* measurement, so the figure follows the IEEE definition at every corner.
VSRC src 0 dc 0 ac 1
RSRC src rfin 50 noisy=0

VRANGE range_drive 0 dc {vdd}
RRANGE range_drive range 1k

.control
set filetype=ascii
noise v(rfout) VSRC lin 33 5.875e9 9.875e9
setplot noise1
write noise.raw frequency inoise_spectrum
.endc
.end
