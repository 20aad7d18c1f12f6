* blocker: -50 dBm wanted tone at 7.875 GHz under a 5.8 GHz blocker, high range

.include circuit/lna_core.spice
.include circuit/coils.spice
.include circuit/lna.spice
.include circuit/lna_hpf.spice
.include benches/sampler_load.spice
.include benches/supply.spice

* KLU, as in the tones bench: Sparse's first pivot order is slow on the
* extracted core.
.option klu

XSUP vdd_pin 0 supply
* the configuration's top cell, chosen by view_hpf from its view file; a
* missing view_hpf stops ngspice, and any other value leaves no amplifier
.if (view_hpf == 1)
XLNA rfin rfout vdd_pin 0 range lna_hpf
.elseif (view_hpf == 0)
XLNA rfin rfout vdd_pin 0 range lna
.endif
XLOAD rfout 0 sampler_load

* blocker level, available power in dBm; the first run has none
.param blocker_dbm=-20
.param blocker_on=0

* antenna: both EMFs in series behind 50 ohm, 2 sqrt(2 50 P) peak each
* Both tones lie on a 25 MHz grid (315 and 232 steps), so every 40 ns holds
* whole periods of both.
VWANTED src emf_mid dc 0 sin(0 2m 7.875e9)
VBLOCKER emf_mid 0 dc 0 sin(0 {blocker_on*2*sqrt(0.1*10**(blocker_dbm/10))} 5.8e9)
RSRC src rfin 50

VRANGE range_drive 0 dc {vdd}
RRANGE range_drive range 1k

.control
set filetype=ascii
save v(rfin) v(rfout) i(l.xlna.xcoils.l1)

* 20 ns to settle, then one 40 ns window
tran 2p 60n 0 2p
write blocker_free.raw v(rfin) v(rfout) i(l.xlna.xcoils.l1)

* alterparam and reset, not alter: a second tran after alter can start
* from a wrong state
alterparam blocker_on=1
reset
tran 2p 60n 0 2p
write blocker_on.raw v(rfin) v(rfout) i(l.xlna.xcoils.l1)
.endc
.end
