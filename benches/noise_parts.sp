* noise_parts: output noise of each device at 7.875 GHz, high range, for the datasheet

.include circuit/lna_core.spice
.include circuit/coils.spice
.include circuit/lna.spice
.include benches/sampler_load.spice
.include benches/supply.spice

XSUP vdd_pin 0 supply
XLNA rfin rfout vdd_pin 0 range lna
XLOAD rfout 0 sampler_load

* source resistor noiseless, as in the noise bench; its 4kT0R is added in the table
VSRC src 0 dc 0 ac 1
RSRC src rfin 50 noisy=0

VRANGE range_drive 0 dc {vdd}
RRANGE range_drive range 1k

.control
set filetype=ascii
* the last argument asks for every device's own contribution
noise v(rfout) VSRC lin 3 7.865e9 7.885e9 1
setplot noise1
write noise_parts.raw
let onoise_nv = onoise_spectrum[1] * 1e9
echo "onoise_nv = $&onoise_nv"
.endc
.end
