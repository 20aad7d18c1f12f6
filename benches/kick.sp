* kick: 20 ps current kick at RFIN behind a bond wire and pad, ringing at RFOUT

.include circuit/lna_core.spice
.include circuit/coils.spice
.include circuit/lna.spice
.include circuit/lna_hpf.spice
.include benches/sampler_load.spice
.include benches/supply.spice

.param lbond=0.5n

XSUP vdd_pin 0 supply
* the configuration's top cell, chosen by view_hpf from its view file; a
* missing view_hpf stops ngspice, and any other value leaves no amplifier
.if (view_hpf == 1)
XLNA rfin rfout vdd_pin 0 range lna_hpf
.elseif (view_hpf == 0)
XLNA rfin rfout vdd_pin 0 range lna
.endif
XLOAD rfout 0 sampler_load

* antenna behind a bond wire, pad capacitance at RFIN
VSRC src 0 dc 0
RSRC src wire 50
LBOND wire rfin {lbond}
CPAD rfin 0 150f

* 100 uA for 20 ps, 2 fC, at 1 ns
IKICK 0 rfin pulse(0 100u 1n 2p 2p 20p)

VRANGE range_drive 0 dc {vdd}
RRANGE range_drive range 1k

.control
set filetype=ascii
save v(rfout)
tran 1p 11.5n 0 1p
write kick_05.raw v(rfout)
alterparam lbond=1n
reset
tran 1p 11.5n 0 1p
write kick_1.raw v(rfout)
alterparam lbond=2n
reset
tran 1p 11.5n 0 1p
write kick_2.raw v(rfout)
.endc
.end
