* The LNA IP: active core and coil models

.subckt lna RFIN RFOUT VDD GND RANGE
XCORE RFIN RFOUT RANGE VDD GND b1 vb1 c1 vtank lna_core
XCOILS RFIN b1 vb1 c1 vtank GND coils
.ends lna
