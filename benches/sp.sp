* sp: S-parameters and mu with 50 ohm ports at RFIN and RFOUT, both ranges, 1 MHz to 100 GHz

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

* ports, port 2 through a DC block so its 50 ohm does not load the follower's bias
VPORT1 rfin 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 port2 0 dc 0 ac 1 portnum 2 z0 50
CBLOCK port2 rfout 1n

VRANGE range_drive 0 dc {vdd}
RRANGE range_drive range 1k

.control
set filetype=ascii
op
let idd_ma = -i(v.xsup.vsupply)*1e3
echo "idd_sp_ma = $&idd_ma"
sp dec 100 1e6 100e9
write sp_hi.raw frequency S_1_1 S_1_2 S_2_1 S_2_2
alter VRANGE dc=0
sp dec 100 1e6 100e9
write sp_lo.raw frequency S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
