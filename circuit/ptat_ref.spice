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
XP3 IREF gate VDD VDD sg13_hv_pmos w=800u l=2u ng=80 as=164p ad=152p ps=912.8u pd=830.4u $ 4 x 32.5 uA for the four reference units, L 2u for about 1 Mohm out

* delta-VBE core, 2 : 16 unit instances
* The kit draws one area error per instance, so the ratio is built from units:
* 2 against 16 gives 7.5 % sigma of area ratio and 3.6 % of IREF, where 1 : 8
* gave 5.1 %.
XQ1a base base GND GND npn13G2 Nx=1 $ unit side
XQ1b base base GND GND npn13G2 Nx=1
XQ2a gate base emit GND npn13G2 Nx=1 $ eight times the unit side, VT ln 8
XQ2b gate base emit GND npn13G2 Nx=1
XQ2c gate base emit GND npn13G2 Nx=1
XQ2d gate base emit GND npn13G2 Nx=1
XQ2e gate base emit GND npn13G2 Nx=1
XQ2f gate base emit GND npn13G2 Nx=1
XQ2g gate base emit GND npn13G2 Nx=1
XQ2h gate base emit GND npn13G2 Nx=1
XQ2i gate base emit GND npn13G2 Nx=1
XQ2j gate base emit GND npn13G2 Nx=1
XQ2k gate base emit GND npn13G2 Nx=1
XQ2l gate base emit GND npn13G2 Nx=1
XQ2m gate base emit GND npn13G2 Nx=1
XQ2n gate base emit GND npn13G2 Nx=1
XQ2o gate base emit GND npn13G2 Nx=1
XQ2p gate base emit GND npn13G2 Nx=1
XR1 emit GND GND rppd w=2u l=14u $ 1.84 kohm sets 29 uA a branch at 27 C

* start-up
* While the core is off, base is low and XS3 pulls kick up, so XS1 pulls the
* mirror gate down. Once base reaches one VBE, XS2 holds kick within a few
* tens of mV of ground and XS1 is off.
XS3 kick GND VDD VDD sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up, about 1 uA standing
XS2 kick base GND GND sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sinks the pull-up at a low VBE on slow NMOS (ss 105 C)
XS1 gate kick GND GND sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow, limits the kick current

.ends ptat_ref
