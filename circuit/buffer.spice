* Emitter-follower buffer into the sampler

.subckt buffer VDD GND C1 RFOUT VBT

* follower, Nx = 4 keeps fT high at 1.5 mA with a small base load on the tank
XQF VDD C1 RFOUT GND npn13G2 Nx=4

* tail sink, 46 units of the reference HBT's area for 1.5 mA
XTAIL1 RFOUT VBT tail_emit GND npn13G2 Nx=10
XTAIL2 RFOUT VBT tail_emit GND npn13G2 Nx=10
XTAIL3 RFOUT VBT tail_emit GND npn13G2 Nx=10
XTAIL4 RFOUT VBT tail_emit GND npn13G2 Nx=10
XTAIL5 RFOUT VBT tail_emit GND npn13G2 Nx=6
* 59.4 ohm / 46, the reference's degeneration scaled by area
XRTAIL tail_emit GND GND rppd w=150u l=0.5u

* estimated wire loads
CW_OUT RFOUT GND 10f

.ends buffer
