* Supply as the datasheet states it: {vdd} behind 1 nH and 0.2 ohm of lead
.subckt supply VDD GND
VSUPPLY lead GND dc {vdd}
RLEAD lead lead_mid 0.2
LLEAD lead_mid VDD 1n
.ends supply
