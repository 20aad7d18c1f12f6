* Front trap filter: the MIMs of the two traps, a leaf cell of its own

.subckt hpf RFIN OUT TRAP GND

* series trap, parallel with LF1 (0.35 nH): open near 5.8 GHz, and in band
* its capacitive -j19 ohm and the shunt trap's inductance form an L match
XCS OUT RFIN cap_cmim w=37.9u l=37.9u

* shunt trap, in series with LF2 (8 nH) to GND: short near 5.7 GHz
XCP TRAP GND cap_cmim w=8.06u l=8.06u

.ends hpf
