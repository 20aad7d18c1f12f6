* esd: human-body-model zaps of both signs into the unpowered LNA, one pin pair a run

.include circuit/lna_core.spice
.include circuit/coils.spice
.include circuit/lna.spice
.include benches/sampler_load.spice

* zap level, pin pair and polarity
* pair 1: RFIN against GND, 2: RFIN against VDD (GND open), 3: VDD against GND
.param vzap=2000 pair=1 polarity=1

* ngspice makes every GND port node 0, so the IP's ground is node 0 and the
* tester has a ground node of its own
XLNA rfin rfout vdd 0 range lna
XLOAD rfout 0 sampler_load

* tester: 100 pF charged to the zap level, 1.5 kohm, 7.5 uH for its rise
CHBM hbm tester 100p ic={polarity*vzap}
RHBM hbm hbm_mid 1.5k
LHBM hbm_mid zap 7.5u

* zapped pin and reference pin, 10 mohm when closed, 1 Gohm when open
RZAPRFIN zap rfin {pair == 3 ? 1e9 : 1e-2}
RZAPVDD zap vdd {pair == 3 ? 1e-2 : 1e9}
RREFGND tester 0 {pair == 2 ? 1e9 : 1e-2}
RREFVDD tester vdd {pair == 2 ? 1e-2 : 1e9}
RRANGE range tester 1e9

* the pair as a vector of the raw files, so the post script reads which it is
VPAIR pair_tag 0 {pair}

* inner nets under both names: schematic (x1.n) and extracted (x1_n)
.save i(lhbm) i(l.xlna.xcoils.l3) v(tester) v(pair_tag) v(rfin) v(vdd) v(range) v(xlna.b1) v(xlna.vb1) v(xlna.c1) v(xlna.vtank)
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
* step is bounded; 100 ps keeps a zap near a minute. The tester's capacitor
* is below 3 V after 1 us.
tran 100p 1u 0 100p uic
write esd_pos.raw
alterparam polarity=-1
reset
tran 100p 1u 0 100p uic
write esd_neg.raw
.endc
.end
