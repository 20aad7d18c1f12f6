* esd: human-body-model zaps into the unpowered LNA, RFIN and VDD against GND, RFIN against VDD

.include circuit/lna_core.spice
.include circuit/coils.spice
.include circuit/lna.spice
.include benches/sampler_load.spice

* zap levels of the two pins, and the run's polarity, zapped pin and reference
.param vzap_rfin=2000 vzap_vdd=2000
.param polarity=1 into_vdd=0 against_vdd=0

* ngspice makes every GND port node 0, so the IP's ground is node 0 and the
* tester has a ground node of its own
XLNA rfin rfout vdd 0 range lna
XLOAD rfout 0 sampler_load

* tester: 100 pF charged to the zap level, 1.5 kohm, 7.5 uH for its rise
CHBM hbm tester 100p ic={polarity*(into_vdd ? vzap_vdd : vzap_rfin)}
RHBM hbm hbm_mid 1.5k
LHBM hbm_mid zap 7.5u

* zapped pin and reference pin, 10 mohm when closed, 1 Gohm when open
RZAPRFIN zap rfin {into_vdd ? 1e9 : 1e-2}
RZAPVDD zap vdd {into_vdd ? 1e-2 : 1e9}
RREFGND tester 0 {against_vdd ? 1e9 : 1e-2}
RREFVDD tester vdd {against_vdd ? 1e-2 : 1e9}
RRANGE range tester 1e9

* inner nets under both names: schematic (x1.n) and extracted (x1_n)
.save i(lhbm) i(l.xlna.xcoils.l3) v(tester) v(rfin) v(vdd) v(range) v(xlna.b1) v(xlna.vb1) v(xlna.c1) v(xlna.vtank)
+ v(xlna.xcore.iref) v(xlna.xesd.rc) v(xlna.xesd.trig)
+ v(xlna.xcore.xref.gate) v(xlna.xcore.xref.base) v(xlna.xcore.xref.kick)
+ v(xlna.xcore.xmir.helper_drain) v(xlna.xcore.xgain.gate)
+ v(xlna.xcore.xgain.shunt_top) v(xlna.xcore.xgain.shunt_bot)
+ v(xlna.xcore.xref_gate) v(xlna.xcore.xref_base) v(xlna.xcore.xref_kick)
+ v(xlna.xcore.xmir_helper_drain) v(xlna.xcore.xgain_gate)
+ v(xlna.xcore.xgain_shunt_top) v(xlna.xcore.xgain_shunt_bot)

.control
set filetype=ascii

* The negative zaps stop with 'timestep too small' near 3 ns unless the
* step is bounded; 100 ps keeps a run near 30 s. The tester's capacitor is
* below 3 V after 1 us.
* RFIN against GND
tran 100p 1u 0 100p uic
write esd_rfin_pos.raw
alterparam polarity=-1
reset
tran 100p 1u 0 100p uic
write esd_rfin_neg.raw

* RFIN against VDD, GND open
alterparam polarity=1
alterparam against_vdd=1
reset
tran 100p 1u 0 100p uic
write esd_rfin_vdd_pos.raw
alterparam polarity=-1
reset
tran 100p 1u 0 100p uic
write esd_rfin_vdd_neg.raw

* VDD against GND
alterparam polarity=1
alterparam into_vdd=1
alterparam against_vdd=0
reset
tran 100p 1u 0 100p uic
write esd_vdd_pos.raw
alterparam polarity=-1
reset
tran 100p 1u 0 100p uic
write esd_vdd_neg.raw
.endc
.end
