* large: RANGE edges from a charged shunt node, then large tones in both ranges

.include circuit/lna_core.spice
.include circuit/coils.spice
.include circuit/lna.spice
.include benches/sampler_load.spice
.include benches/supply.spice

XSUP vdd_pin 0 supply
XLNA rfin rfout vdd_pin 0 range lna
XLOAD rfout 0 sampler_load

* A supply ramp can leave the MIM/switch node near 0.9 VDD while RANGE is high.
* The node is named as in the extracted core, where the gain stage's net
* shunt_top becomes xgain_shunt_top.
.ic v(xlna.xcore.xgain_shunt_top)={0.9*vdd}

* RANGE: 1 to 0 at 2 ns, back to 1 at 40 ns, 1 to 0 at 180 ns
VRANGE range_drive 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 40n 0 40.1n {vdd} 180n {vdd} 180.1n 0)
RRANGE range_drive range 1k

* antenna: -25 dBm (35.6 mV peak EMF) from 80 ns, -15 dBm (112 mV) from 185 ns
BSRC src 0 v = sin(2*pi*7.875e9*time) * (time > 80n ? (time > 180n ? (time > 185n ? 112m : 0) : 35.6m) : 0)
RSRC src rfin 50

.control
set filetype=ascii
save v(rfout) v(xlna.vb1) i(l.xlna.xcoils.l1) v(xlna.c1) v(xlna.b1) v(rfin)
tran 2p 285n 0 2p
write large.raw v(rfout) v(xlna.vb1) i(l.xlna.xcoils.l1) v(xlna.c1) v(xlna.b1) v(rfin)
.endc
.end
