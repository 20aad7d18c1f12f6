* esd as drawn: circuit/esd.spice with the wiring capacitance of build/gds/esd.gds

.subckt esd RFIN VDD GND

* devices, as in circuit/esd.spice
XDUP VDD RFIN GND diodevdd_2kv
XDDN VDD RFIN GND diodevss_2kv
XRT VDD rc GND rppd w=0.5u l=50u b=7
XCT rc GND cap_cmim w=73u l=73u
XTP trig rc VDD VDD sg13_hv_pmos w=200u l=0.45u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
XTN trig rc GND GND sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMC1 VDD trig GND GND sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u
XMC2 VDD trig GND GND sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u
XMC3 VDD trig GND GND sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u
XMC4 VDD trig GND GND sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u
XMC5 VDD trig GND GND sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u
XMC6 VDD trig GND GND sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u
XMC7 VDD trig GND GND sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u
XMC8 VDD trig GND GND sg13_hv_nmos w=500u l=0.45u ng=50 as=98p ad=95p ps=539.6u pd=519u

* wiring
* Magic's capacitances from `signoff run signoff/esd.toml`
* (build/signoff/esd/cells/esd/flat.spice), on the nets named here.
* Most of RFIN's share is the diode PCells' own metal, the PAD combs and
* bars among the VDD and VSS metal. The kit's diode models hold only the
* junctions, so nothing is counted twice. Magic's 29 fF on the rppd's body
* are left out because the kit's rppd model holds them.
CWRF1 RFIN VDD 14.42f
CWRF2 RFIN GND 14.72f
CWRC1 rc VDD 15.28f
CWRC2 rc GND 31.74f
CWRC3 rc trig 9.88f
CWTG1 trig VDD 188.5f
CWTG2 trig GND 340.7f
CWSUP VDD GND 497.3f

.ends esd
