* Sampler input: 100 ohm rppd in series with 200 fF cap_cmim to GND
.subckt sampler_load IN GND
* w = 2u, two contact heads plus half a square
XRS IN mid GND rppd w=2u l=0.5u
* 200 fF at 1.5 fF/um2
XCS mid GND cap_cmim w=11.55u l=11.55u
.ends sampler_load
