* esd_cap: RFIN's capacitance of the ESD cell alone, VDD at {vdd}, RFIN at 0 V

.include circuit/esd.spice
.include benches/supply.spice

XSUP vdd_pin 0 supply
XESD rfin vdd_pin 0 esd

* small signal through 50 ohm, RFIN held at 0 V by the source
VSRC src 0 dc 0 ac 1
RSRC src rfin 50

.control
set filetype=ascii
save v(src) v(rfin)
ac lin 21 7.375e9 8.375e9
write esd_cap.raw v(src) v(rfin)
.endc
.end
