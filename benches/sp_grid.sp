* sp_grid: S-parameters with 50 ohm ports at RFIN and RFOUT, both ranges, linear 0.1 to 40 GHz for the Touchstone files

.include circuit/lna_core.spice
.include circuit/coils.spice
.include circuit/lna.spice
.include benches/sampler_load.spice
.include benches/supply.spice

XSUP vdd_pin 0 supply
XLNA rfin rfout vdd_pin 0 range lna

* same ports as the sp bench, port 2 through a DC block
VPORT1 rfin 0 dc 0 ac 1 portnum 1 z0 50
VPORT2 port2 0 dc 0 ac 1 portnum 2 z0 50
CBLOCK port2 rfout 1n

VRANGE range_drive 0 dc {vdd}
RRANGE range_drive range 1k

.control
set filetype=ascii
op
let idd_ma = -i(v.xsup.vsupply)*1e3
echo "idd_sp_grid_ma = $&idd_ma"
* 25 MHz steps, so the band edges 7.375 and 8.375 GHz fall on points
sp lin 1597 100e6 40e9
write sp_grid_hi.raw frequency S_1_1 S_1_2 S_2_1 S_2_2
alter VRANGE dc=0
sp lin 1597 100e6 40e9
write sp_grid_lo.raw frequency S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
