* The LNA IP: active core, pad protection and coil models

.include esd.spice

.subckt lna RFIN RFOUT VDD GND RANGE
XCORE RFIN RFOUT RANGE VDD GND b1 vb1 c1 vtank lna_core
XESD RFIN VDD GND esd
XCOILS RFIN b1 vb1 c1 vtank GND coils
.ends lna
