* The LNA behind the front trap filter, with the same five pins as lna

.include hpf.spice

* esd comes with lna.spice, which the benches include first

* lna's three parts keep lna's instance names, so that a bench probes both
* views by the same paths. The pad diodes stay on the amplifier's side of
* LF1, which carries a zap's current to them with 0.33 ohm.
.subckt lna_hpf RFIN RFOUT VDD GND RANGE
XHPF RFIN lna_in trap GND hpf
XHPFCOILS RFIN lna_in trap GND hpf_coils
XCORE lna_in RFOUT RANGE VDD GND b1 vb1 c1 vtank lna_core
XESD lna_in VDD GND esd
XCOILS lna_in b1 vb1 c1 vtank GND coils
.ends lna_hpf
