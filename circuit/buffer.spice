* Emitter-follower buffer into the sampler

.subckt buffer VDD GND C1 RFOUT VBT

* follower, four Nx = 1 units, Nx = 4 in all keeps fT high at 1.3 mA with a
* small base load on the tank
* Units rather than one Nx = 4 device, and no Nx = 2 or 4 anywhere: the
* extraction regroups parallel HBT units by the Nx values of the schematic,
* and an Nx = 4 here merged the mirror's four reference units into one.
XQFa VDD C1 RFOUT GND npn13G2 Nx=1
XQFb VDD C1 RFOUT GND npn13G2 Nx=1
XQFc VDD C1 RFOUT GND npn13G2 Nx=1
XQFd VDD C1 RFOUT GND npn13G2 Nx=1

* tail sink, 45 reference areas, 1.34 mA at tt, bases on VB1 through an RC
* The emitters go straight to GND like the mirror's reference units.
XTAIL1 RFOUT VBT GND GND npn13G2 Nx=9
XTAIL2 RFOUT VBT GND GND npn13G2 Nx=9
XTAIL3 RFOUT VBT GND GND npn13G2 Nx=9
XTAIL4 RFOUT VBT GND GND npn13G2 Nx=9
XTAIL5 RFOUT VBT GND GND npn13G2 Nx=9

.ends buffer
