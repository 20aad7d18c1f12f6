* Self-biased delta-VBE PTAT current reference with start-up branch

.subckt ptat_ref VDD GND IREF

* PMOS mirror
* The PMOS diode sits on the large device's branch. With the diode on the
* unit device's branch the loop gain is 1 + ln 8 and the operating point is
* unstable. The price is that Q2's collector sits one VSG below VDD, which is
* the headroom limit at 1.35 V and -40 C, so the mirror is wide and runs near
* weak inversion.
XP2 gate gate VDD VDD sg13_hv_pmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u $ W/L 100 keeps VSG below 0.9 V at ss -40 C
XP1 base gate VDD VDD sg13_hv_pmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u $ matches XP2
XP3 IREF gate VDD VDD sg13_hv_pmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u $ 1:1 output, L 2u for about 4 Mohm out

* delta-VBE core
XQ1 base base GND GND npn13G2 Nx=1 $ unit emitter
XQ2a gate base emit GND npn13G2 Nx=1 $ eight units, 8:1 area sets VT ln 8
XQ2b gate base emit GND npn13G2 Nx=1
XQ2c gate base emit GND npn13G2 Nx=1
XQ2d gate base emit GND npn13G2 Nx=1
XQ2e gate base emit GND npn13G2 Nx=1
XQ2f gate base emit GND npn13G2 Nx=1
XQ2g gate base emit GND npn13G2 Nx=1
XQ2h gate base emit GND npn13G2 Nx=1
XR1 emit GND GND rppd w=2u l=13u $ about 1.7 kohm sets 32.5 uA at 27 C

* start-up
* While the core is off, base is low and XS3 pulls kick up, so XS1 pulls the
* mirror gate down. Once base reaches one VBE, XS2 holds kick within a few
* tens of mV of ground and XS1 is off.
XS3 kick GND VDD VDD sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up, about 1 uA standing
XS2 kick base GND GND sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sinks the pull-up at a low VBE on slow NMOS (ss 105 C)
XS1 gate kick GND GND sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow, limits the kick current

* estimated wire load, block not drawn yet
Cw_gate gate GND 10f
Cw_base base GND 5f
Cw_emit emit GND 3f
Cw_kick kick GND 2f

.ends ptat_ref
