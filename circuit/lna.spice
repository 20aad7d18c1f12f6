* The LNA IP: active core and coil models

.subckt lna RFIN RFOUT VDD GND RANGE
XCORE RFIN RFOUT RANGE VDD GND b1 vb1 c1 lna_core
XCOILS RFIN b1 vb1 c1 VDD GND coils
.ends lna
