Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in it. They worked
concrete cases through the plan by hand and reported only faults they could show. The first table
keeps those findings and what became of them. Later changes to the architecture were reviewed the
same way, by a fresh reviewer who read only the specification and the changed plan. Their findings
are in the tables headed by the change they reviewed. The cases of the second review of the plan and
those of the corners and mismatch stage have tables of their own.

"Covered by" names the locked row, the project's own row in ``signoff/lna.toml`` or the run that
shows the case. Every row named there runs in ``signoff run signoff/lna.toml`` at tt, slow_cold and
fast_hot unless it says otherwise.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At fast_hot Q1's VCB is about 1 V and its base current reverses (0.6 to 1 uA out of the base).
       A helper PMOS that can only source cuts off, VB1 floats up and Q1 runs away.
     - blocks
     - A standing sink on VB1 keeps the helper PMOS sourcing in class A. It is a diode-connected
       npn13G2 (two Nx = 1 units, about 64 uA at tt) instead of the plan's rppd, see change A below.
     - Row startup (100 to 500 uA); own rows large_vb1_high, large_vb1_low and large_q1_current at
       fast_hot under -25 dBm and -15 dBm tones (VB1 moves by less than 0.2 mV). The helper PMOS
       current is not printed yet.
   * - R2
     - With VB1's MIM as the dominant pole the helper loop crosses over near 0.8 GHz while the
       reference collector's pole sits near 10 MHz, so the loop oscillates at a few MHz.
     - blocks
     - Miller capacitor across the helper's NMOS stage with a nulling rppd, so the reference
       collector is the dominant pole: 3 pF and 9.5 kohm at first, 6 pF and 4.2 kohm since the
       mirror has four reference units (design notes).
     - Row bias_loop from the loop bench (Tian's double injection at the helper PMOS gate); startup
       prints Q1's peak-to-peak current over the last 10 us.
   * - R3
     - An rppd between the coupling MIM and the switch loads the high-range tank with R(1 + Q^2) and
       cuts the step to 6 or 7 dB.
     - misses gain_step
     - Shunt branch in the order C1, MIM, hv NMOS switch, rppd, GND.
     - Rows gain_step and gain_step_mismatch.
   * - R4
     - The supply ramp couples the MIM/switch node to about 0.9 VDD with RANGE high, and the first
       RANGE edge dumps that charge into the tank.
     - degrades
     - About 20 kohm of rppd from that node to GND.
     - Own rows range_settle_fall and range_settle_rise (bench large, node charged to 0.9 VDD by
       .ic, RANGE stepped both ways).
   * - R5
     - The tank's noise term of a matched common-base stage is 4 Rs/Rp, not 0.10, so NF is about
       3.1 dB at tt and 3.8 to 4.1 dB at fast_hot.
     - degrades
     - Budget corrected, NF judged at every corner, coil losses kept in the noise run.
     - Rows nf and nf_typical (stretch). The .noise contributions for the datasheet are not listed
       yet.
   * - R6
     - The gain step spreads with high-range detuning, the rppd corner and Cbc feedback to 8.2 to
       12.5 dB over corners and 7.2 to 7.6 dB at the ss, 105 C, 1.35 V crossing.
     - misses gain_step
     - Tank Q and the shunt set from corner runs (high-range loaded Q about 4).
     - Rows gain_step and gain_step_mismatch. The crossings are not run yet (pending).
   * - R7
     - An ngspice port at RFOUT puts its 50 ohm into the operating point and pulls about 11 mA
       through the follower.
     - wrong figure
     - Port 2 through a 1 nF DC block in the sp bench.
     - The sp bench prints idd_sp_ma (1.866 mA at tt), equal to the start-up bench's idd_ma.
   * - R8
     - L1's 7.4 ohm sits in Q1's emitter but not in the reference's, so Q1's current is 7 % low.
     - degrades
     - The reference's emitter carries the mirror ratio times L1's DC resistance: 59.4 ohm for the
       first single unit, 14.8 ohm (2 x 7.42) for today's four units against Q1's eight.
     - Rows s11_high, s11_low and gain_high.
   * - R9
     - A large tone raises Q1's mean current and the gain first expands, so a tanh knee fitted at one
       drive level has no solution.
     - misses p1db rows
     - The model bench bisects for the transistors' own -1 dB level per range and corner (six
       short transients after a small-signal one and a surely compressed one) and sets the model's
       tanh knee from it.
     - Rows p1db_high, p1db_low and model_agreement at tt, slow_cold and fast_hot (model bench,
       ``signoff run signoff/lna.toml``), and the transistor compression sweep at tt beside the
       model's in ``doc/sweeps.md`` (``make sweeps``). The large bench shows the mean current
       rising from 300 uA to 856 uA at fast_hot under a -15 dBm tone.
   * - R10
     - The 100 us start-up ramp is the longest run and ngspice caps its step at tstep.
     - minor
     - tstep 10 ns in the start-up deck.
     - CI time printed by ``.ci/run``.

Review of change A to D (diode sink, tail, bypass, loop sweep)
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the tank MIM returned to GND, the tank's circulating current flows through the bypass.
       A 2 pF bypass beside a 5 ohm damped branch leaves VDD at 3.3 - j2.9 ohm in band, so L3's
       effective Q falls to 7.3, the gain drops 1.2 to 1.6 dB and the step can fall below 8 dB.
     - misses gain_step
     - Tank MIM returned to VDD at L3's supply end, bypass raised to 4 pF undamped and 20 pF with
       5 ohm.
     - Rows gain_high and gain_step, with the supply lead in every RF bench.
   * - C2
     - The model bench was not among the benches that get the supply lead.
     - wrong figure
     - The lead is stated once for every RF bench (``benches/supply.spice``), and the model
       bench's transistor and model runs include it with the sampler load.
     - Row model_agreement at tt, slow_cold and fast_hot (model bench, ``signoff run
       signoff/lna.toml``).
   * - C3
     - A second copy of IREF through an hv PMOS mirror needs 1.1 to 1.2 V of VSG, so the copy HBT's
       collector is forward biased by 0.5 to 0.6 V at slow_cold and the tail current falls.
     - degrades
     - Tail made of npn13G2 (46 reference areas) with its bases on VB1 through an RC, so there is
       no PMOS in the tail path.
     - Row function at slow_cold; the tail current shows in supply_current (1.866 mA at tt).
   * - C4
     - The self-heating error of ngspice's AC model does not fade by 100 kHz in a single device,
       so the stated reason for the sweep's start was wrong.
     - wrong figure
     - Reason restated: in the loop the error turns the reference HBT's small output conductance
       negative below about 10 kHz. At the crossover it changes the reference HBT's gm by about
       1.6 % and the phase by about one degree.
     - Row bias_loop; the bench prints loop_dc_db from a DC sweep.
   * - C5
     - An rppd carrying the sink's 65 uA from 0.76 V is about 12 kohm, not 3 kohm.
     - minor
     - Figure corrected.
     - None needed.
   * - C6
     - A 4 pF VB1 MIM is 5.6 ohm at 7.875 GHz at cap bcs, over the plan's 5 ohm.
     - minor
     - VB1 MIM raised to 5 pF.
     - Rows nf and gain_high at fast_hot (cap bcs).

Review of the corrected changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - VB1's pole must count the VBT branch (2 pF behind 90 ohm) and the tail's bases. It sits at
       about 50 MHz at cap wcs, not 80 MHz, and the margin of a simplified loop falls to about 60
       degrees.
     - wrong figure
     - Figure restated. The loop bench simulates the whole LNA, VBT branch and tail included.
     - Row bias_loop at every corner.
   * - D2
     - The tail's collector-base capacitance couples RFOUT into VBT, so the tail loads RFOUT with
       about 2.4 mS and 117 fF and costs about 0.36 dB of follower gain.
     - degrades
     - None in this stage. The load is part of every simulated figure, and the gain keeps more than
       5 dB of margin at every corner.
     - Rows gain_high and gain_high_band.

Cases from a second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - VDD is the tank's RF return but has no bypass and no bench puts impedance in the supply.
       1 nH of lead in series with L3 moves the tank centre from 7.9 to about 6.4 GHz.
     - misses gain rows
     - Damped bypass in lna_core (change C), and every RF bench feeds VDD through 1 nH and
       0.2 ohm (``benches/supply.spice``), the lead the datasheet will state. With the lead the
       tt gain is 17.4 dB against 17.8 dB from a stiff supply.
     - Rows gain_high, gain_high_band, gain_step, s11_high, mu_high and mu_low.
   * - S2
     - Changing RANGE by alterparam and reset between two .ac runs could take the two ranges
       from different mismatch samples.
     - wrong figure
     - RANGE is driven by a voltage source and changed with alter, without reset, in the ac, sp
       and noise benches.
     - Row gain_step_mismatch (10 samples).
   * - S3
     - The measurements do not import scikit-rf, which the specification names and the registry
       serves.
     - wrong dependency
     - ``lnameas/sparams.py`` turns the sp bench's S-parameters into scikit-rf Networks for the mu
       figures and writes the Touchstone views. mu stays the Edwards-Sinsky factor.
     - Known-answer tests in ``tests/test_sparams.py`` (an attenuator and a line built with
       scikit-rf's media, swapped ports, truncated Touchstone and raw files), the sp bench's mu rows,
       and ``make touchstone``.

Cases of the corners and mismatch stage
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The sp bench swept to 200 GHz showed |S11| above 1 from 25 to 45 GHz in both ranges at every
       corner (mu -2.1 near 27 GHz at tt), and behind 0.7 to 2 nH of source inductance a 20 ps kick
       grew into a steady oscillation near 36 GHz. L2's leakage inductance in Q1's base turns into
       negative resistance at the emitter.
     - blocks
     - 100 ohm rppd and 30 fF MIM from B1 to GND (see E1 below for the 30 fF).
     - Own rows mu_high_wide, mu_low_wide (0.5 to 100 GHz), mu_high_below_band, mu_low_below_band
       (1 MHz to 0.5 GHz), s11_hf_high, s11_hf_low, s11_hf_low_mismatch (15 to 45 GHz) and
       kick_bond_05, kick_bond_1, kick_bond_2 (bench kick), at the three corners; fault
       ``base_damping_removed`` is caught by mu_high_wide.
   * - M1
     - The kit draws one 10 % area error per npn13G2 instance. Q1 (one Nx = 8 instance) against one
       reference HBT had 14 % sigma of current ratio; over 10 samples the high-range gain spanned
       5.4 dB and S11 reached -7.5 dB.
     - misses s11 rows over mismatch
     - Q1 is eight Nx = 1 units and the reference four, in one common-centroid array; the PTAT core
       is 2 : 16 units. Every npn13G2 of the core is a unit or an Nx = 9 tail device, so the
       extraction keeps each unit a device of its own (design notes).
     - Own rows s11_high_mismatch and gain_high_mismatch (10 samples) at the three corners, beside
       the locked gain_step_mismatch.
   * - X1
     - At ss, 105 C and 1.35 V the step was 8.51 dB (8.04 dB over 10 samples) and the NF 4.64 dB.
     - degrades
     - Switch widened to 120/0.45 um, shunt rppd 203 ohm, de-Q rppd 970 ohm and the tank re-tuned
       on the extracted core: the step runs from 9.3 to 10.8 dB over the corners, every crossing
       and mismatch, and the NF at this crossing is 4.64 dB (it was 4.85 dB on the first extracted
       core). The NF's margin here stays the smallest of the design.
     - ``make crossings``, doc/crossings.md.
   * - V1
     - Q1's collector sits at VDD plus the tank's swing, so its VCE passes the model's vce_max of
       1.6 V at 1.65 V supply (1.64 V at DC, 1.76 V under a -25 dBm tone at fast_hot).
     - degrades
     - None in the circuit. vce_max is the open-base breakdown BVCEO. Q1's base is held by L2
       (12.4 ohm) into VB1, which the helper PMOS and 5 pF hold at a few ohms, so the limit that
       applies is close to the collector-base breakdown, and VCB peaks at 1.2 V against vbc_max
       5.1 V. The waiver is stated in the design notes; the SOA run's warnings are listed there.
     - Bench large at fast_hot prints vce_peak_hi_v, vce_peak_lo_v, vcb_peak_hi_v and
       vcb_peak_lo_v; run once with ngspice's SOA warnings on.
   * - W1
     - Size comments disagreed with the kit's values (XRSH read 164 ohm against a comment of
       140 ohm; XRDQ's 635 ohm with the coil's 990 ohm gives about 390 ohm, not 450).
     - wrong figure
     - Every resistor and MIM comment restated from the kit's value at tt.
     - Reading of every block, with the kit's values from an ngspice operating point.

Review of the change for the corners and mismatch stage
-------------------------------------------------------

The changed plan (base damping, matched HBTs from units, the recompensated helper, the step's
centring and the new rows) was reviewed by a fresh reviewer who read only the specification and the
changed plan and rebuilt the circuit from it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With 20 fF of damping, |S11| reached 0.99 near 24 GHz in the low range at fast_hot in the
       reviewer's rebuild, and 1.0 at ff, -40 C, 1.65 V, with 0.1 nH between the damping network
       and the bases, or over mismatch; mu swings from +1.5 to -2 there because S21 is tiny.
     - blocks
     - Damping MIM raised to 30 fF; a row on the greatest |S11| from 15 to 45 GHz, 0.9 or less, in
       both ranges and over mismatch.
     - Own rows s11_hf_high, s11_hf_low, s11_hf_low_mismatch; the crossings run the sp bench.
   * - E2
     - The kick bench keeps the 50 ohm source in the loop, so it cannot catch a negative input
       resistance that a nearly lossless source (such as the later high-pass filter) would expose.
     - misses a row
     - The |S11| margin rows of E1 catch negative input resistance whatever the source; the kick
       rows stay as the bond-wire case of the brief.
     - Own rows s11_hf_high, s11_hf_low, s11_hf_low_mismatch.
   * - E3
     - Q1's VCE is 1.64 to 1.65 V at DC at every 1.65 V corner, above vce_max, and ngspice warns
       for all eight units.
     - degrades
     - Waiver from the low-impedance base (case V1 above).
     - Case V1.
   * - E4
     - No mismatch row on the gain step.
     - misses a row
     - None needed: the locked row gain_step_mismatch holds the step over 10 samples at the three
       corners; the changed plan did not show it.
     - Row gain_step_mismatch.
   * - E5
     - The changed plan removed the estimated wire loads, so every schematic figure in it was
       without them (the reviewer's rebuild moved the tt peak from 8.0 to 7.6 GHz with them).
     - wrong figure
     - The blocks are drawn: every row is now judged on the extracted core, whose parasitics replace
       the estimates, and the tank was tuned on it.
     - Every row of ``signoff run signoff/lna.toml``.
   * - E6
     - ``set rndseed`` does not fix the kit's mismatch draws in ngspice 45; ``.option seed`` does.
     - minor
     - None needed: signoff writes ``.option seed=N`` for each sample.
     - Row range_repeat_mismatch.
   * - E7
     - The Q1 current figures of the changed plan did not agree (213 uA through L1 is 245 uA in all).
     - minor
     - Figures corrected in the design notes.
     - None needed.

Review of the changed model plan (fitted input)
-----------------------------------------------

The model's input changed from the plan's fixed 50 ohm to a resistance fitted per range, so that
RFOUT over the source EMF agrees with the transistors. A fresh reviewer read the specification and
the changed model plan and worked its cases by hand and with a short numpy script.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A resistive input fitted to \|V(RFIN)/EMF\| matches the input's magnitude but not its phase:
       with the plan's own figures the low range's model reads an S11 near -21 dB where the
       transistors read about -14 dB, so a system simulation sees too good a match.
     - degrades
     - The model's input is the transistors' complex admittance at 7.875 GHz per range, a
       conductance with a capacitor or an inductor (built with ddt) for the susceptance. V(RFIN)
       over the EMF and S11 then agree at 7.875 GHz.
     - The model bench prints S11 of both ranges, model and transistors; known-answer tests of the
       model's input in ``tests/test_model_bench.py``.
   * - F2
     - No row compares the model's P1dB with the transistors'. A knee formula that left out the
       band-pass's \|H\| at 7.875 GHz, or took half the EMF for the input's share, would read 1.3 to
       1.7 dB wrong and no row would fail.
     - degrades
     - The knee is set from the transistors' -1 dB level through the input's share and \|H\|, and a
       project row holds the model's P1dB within 0.5 dB of the transistors' own, both ranges.
     - Row p1db_fit at tt, slow_cold and fast_hot (model bench, ``signoff run signoff/lna.toml``).
   * - F3
     - The supply current and RFOUT's DC level did not depend on VDD: during a supply ramp or with
       the supply off, the model drew its full current and kept its output.
     - degrades
     - The model's current, gain and DC level turn on smoothly above about 1 V of VDD.
     - ``test_model_turns_off_without_supply`` in ``tests/test_model_bench.py``.
   * - F4
     - The model's IIP3 follows from its tanh, 9 dB above its P1dB, and its third-order term has
       the opposite sign of the transistors', whose gain first expands. Read as a circuit figure it
       misleads.
     - minor
     - The sweeps record and the datasheet say that this IIP3 is the model's and does not predict
       the circuit's IM3. No transistor two-tone run was made.
     - ``doc/sweeps.md`` and the datasheet's compression section.

Checked and found sound in that review: tanh's 1 dB point at 0.7127 of its knee, the 8.96 dB from
P1dB to IIP3, the bisection's error of about 0.015 dB at the figures met and at the planted fault's,
the band-pass's settling within the 8 ns runs, and the RANGE blend. Not checked by it: CPU time,
OSDI noise in ngspice, and the supply lead's envelope time against the 8 ns runs.

Review of the signed-off circuit
--------------------------------

After the specification was signed off, the extracted core was read and run at the three corners
by one reviewer, and the views were tried as a user of the IP would.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E8
     - No protection device on any pin. A 2 kV human-body zap into RFIN (100 pF, 1.5 kohm) drove
       1.22 A through L1, RFIN peaked at 9.0 V and Q1's base-emitter junction saw -9 V (vbe_max
       1.6 V).
     - blocks use
     - ESD block on RFIN and VDD (kit 2 kV diodes, RC-triggered 4000 um hv NMOS clamp), drawn as
       its own cell; the coils' DC resistance modelled (G1). RANGE and RFOUT stay on the die, as
       the datasheet says. RFIN reaches 2 kV at tt and slow_cold and 1.5 kV at fast_hot (G2).
     - Own rows esd_rfin_* and esd_vdd_* (bench esd), fault esd_trigger_swapped on esd_vdd_clamp;
       ``signoff run signoff/esd.toml`` (DRC, LVS, row esd_rfin_cap). The RFIN rows are pending
       at fast_hot.
   * - P1
     - 10 mV of ripple ahead of the supply lead reached RFOUT at 8 to 13 mV from 10 to 500 MHz and
       19 to 23 mV near 1 GHz, where the lead rang with the 24 pF bypass.
     - degrades
     - The gain stage and L3 return to VTANK, fed from VDD through 15 ohm and bypassed there, so
       the follower no longer copies the supply and the lead is damped.
     - Own row supply_ripple (bench ripple), at most 0 dB from 10 MHz to 2 GHz.
   * - O1
     - After a 50 ns, 0 dBm burst Q1's mean current overshot to 1.75 mA and undershot to 45 %, back
       after about 300 ns; Q1's VCE peaked at 2.4 to 2.6 V.
     - degrades
     - The row for the sensor's own short transmit pulse is met as the circuit stands, so the loop
       was left alone; the long burst's recovery is stated in the datasheet.
     - Own row overload_recovery (bench recovery, 2 ns at -10 dBm, gain within 1 dB after 10 ns);
       the long case is ``benches/recovery_long.sp``, outside CI.
   * - U1
     - A 1 us dip of VDD to 0.9 V: on the return Q1 surged to 1.6 to 1.8 mA and the supply current
       to 12.7 to 13.2 mA for about 120 ns, because the helper PMOS's gate lagged VDD.
     - degrades
     - The helper stage runs at twice the current (11 kohm load, 64 um NMOS), so its load lifts the
       PMOS's gate with the supply, and the Miller capacitor is 4 pF with a 3.2 kohm nulling rppd.
     - Own rows brownout_supply_current (4 mA) and brownout_recovery (5 %), bench brownout; row
       bias_loop.
   * - V2
     - The model's card of each corner lived only in a run folder; the Touchstone files had six
       points in the band and stopped at 20 GHz.
     - wrong view
     - ``make cards`` writes model/lna_CORNER.spice with its generator named; ``make touchstone``
       writes a linear grid from 0.1 to 40 GHz (41 points in the band) from its own bench.
     - ``tests/test_cards.py`` (each card compiled and run) and the grid tests in
       ``tests/test_sparams.py``.

Review of the change for protected pins
---------------------------------------

The plan for the findings above (ESD block, damped bypass, brown-out fix, new rows) was reviewed by
a fresh reviewer who read only the specification and the changed plan, with scratch decks of its
own around the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - +2 kV into RFIN at tt: with two or four npn13G2 units lifting B1 from RFIN, Q1 still saw
       2.9 or 2.1 V of reverse VBE, and the units and VB1's sinks carried 29 mA each (tens of
       times their rating). The cause is L1's 7.42 ohm, its Q = 10 loss reused as DC resistance.
     - blocks use
     - Coil models with a DC resistance (1.0, 1.5 and 1.3 ohm) and a skin-effect section that keeps
       Q = 10 at 7.875 GHz; no device on B1. Reverse VBE 1.46 V at 2 kV.
     - Rows esd_rfin_q1_vbe and every row of the specification (design notes, coil DC resistance).
   * - G2
     - -2 kV into RFIN against VDD: Q1 conducts forward from VDD through L3 at a VCE of 5.7 V,
       0.7 W; VB1 is dragged 2.3 to 2.5 V below GND.
     - blocks use
     - With the new coils Q1 still conducts 0.09 to 0.12 A at 3.2 to 3.3 V (tt, slow_cold) and the
       fast_hot run stops at 29 ns. Every row holds at 1.5 kV at fast_hot. Not fixed: the level
       reached is stated and the rows are pending.
     - Rows esd_rfin_* (pending at fast_hot); the bench prints Q1's VCE, current and power per zap.
   * - G3
     - +2 kV into VDD: a 2000 um clamp let VDD reach 3.26 V, over the hv devices' 3.0 V.
     - misses a row
     - 4000 um clamp with a 1.6 us trigger and a 200 um trigger PMOS: 2.26 to 2.32 V.
     - Rows esd_vdd_clamp and esd_vdd_gates.
   * - G4
     - A damped bypass alone needs about 45 pF for a Q below 1 and still leaves RFOUT about 0.3 to
       1 dB above the ripple, since the follower copies VDD.
     - misses a row
     - Tank supply filter (VTANK behind 15 ohm) in place of more bypass.
     - Row supply_ripple.
   * - G5
     - A capacitor from VDD to the helper PMOS's gate either cost phase margin (23 to 47 degrees) or
       left the supply peak above 4 mA; 60 pF of MIM would be needed.
     - misses a row
     - No capacitor: the helper stage's load current was doubled so that the gate follows the
       supply, and the Miller capacitor trimmed.
     - Rows brownout_supply_current, brownout_recovery and bias_loop.
   * - G6
     - The RFIN-to-B1 units and the diodes add 76 fF at RFIN, all of XCIN's 75 fF.
     - wrong figure
     - No units on B1. The drawn cell has 80 to 84 fF (the diode PCells' own metal adds 28 fF);
       XCIN is 21 fF.
     - Rows s11_high, s11_low, s11_high_mismatch and esd_rfin_cap.

Checked and found sound in that review: the clamp stays off through the 100 us ramp and the
return from a 0.9 V dip (5 to 9 uA, gate under 8 mV), leaks 63 nA at 1.65 V and 105 C, and holds
a zap for the whole run; a -2 kV zap into VDD stops at -0.81 V on the substrate diodes; the
diodes cost about 0.01 dB of NF; headroom at 1.35 V and -40 C is unchanged. Not checked by it:
mu to 100 GHz with the change, latch-up and substrate injection, CDM and tester parasitics.

Review of the protected pins
----------------------------

After the ESD cell, the tank supply filter and the robustness rows landed, the circuit was read as
netlists and run on a clean clone, and a fresh reviewer read the specification and the plan. The
findings that concern the single-ended LNA are below; those that concern the pseudo-differential
version belong to its own work.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The committed views lagged the circuit: 14 of the 18 parameters of the tt model card
       differed from a fresh fit by more than 1 % (rout 27.1 against 36.1 ohm), and the datasheet
       had no ESD row, ESD level or VTANK pin.
     - wrong view
     - Every committed view regenerated on the final circuit (cards, README table, datasheet
       tables and plots, crossings, sweeps, ``doc/results_tt.md``); the Touchstone files are not
       committed, ``make touchstone`` writes them from the circuit as it is. The datasheet's table
       generator printed 'not run' for rows judged with at values; it now shows the worst of their
       cases. ``make views`` compares the committed cards (each parameter within 1 %) and the
       README's table (at its printed digits) with the sign-off run's own.
     - ``make views``, run by ``make test`` after the sign-off runs; its known-answer tests in
       ``tests/test_views.py``; the at cases of the datasheet's table in
       ``tests/test_datasheet.py``.
   * - K2
     - A -2 kV zap into RFIN against VDD turned Q1 on with its collector on the clamped supply: 0.09
       to 0.12 A (11 to 15 mA a unit) at 1.6 to 2.0 V, beyond the current where the model holds.
     - risks damage
     - The tank supply resistor from 15 to 330 ohm: L3's current peaks at 12 mA in that zap at tt
       (extracted), 8 mA against GND.
     - Own row esd_q1_current (at most 22 mA, every pin pair and sign, every corner), with Q1's
       VCE, dissipation and the model's temperature rise printed.
   * - K3
     - The brown-out row held one dip. A 10 ns return from 0.9 V surged the supply to 38 mA and Q1
       to 5 mA at fast_hot; a return from 0 V reached 17 to 22 mA.
     - degrades
     - The helper's resistor load replaced by a diode-connected PMOS that XMP mirrors, its
       compensation returned to GND, the 20 pF on VTANK removed and the tank return at 2 pF: 3.88 mA
       worst (fast_hot, 0.9 V, 10 ns edges).
     - Own rows brownout_supply_current and brownout_recovery over eight interruptions a corner
       (0 and 0.9 V, 10 and 100 ns edges, 100 ns and 1 us); fault helper_compensation_on_drain.
   * - K4
     - CI took 2701 s on a clean clone; the large bench took 17 to 26 minutes a corner, near
       signoff's 30 minutes for one run, and the ESD bench ran twice a corner.
     - blocks CI
     - The cause was the Sparse solver's pivot order at fast_hot; the decks use KLU. The large bench
       is split into range_edges (every corner) and tones (fast_hot), and the ESD bench runs one pin
       pair a run. In the clean-clone ``.ci/run`` of 74b9daf (empty HOME) the longest single run
       was a tones run at fast_hot, 236 s; the ESD runs took at most 61 s, the lna sign-off's spec
       408 s and its faults 418 s, and ``.ci/run`` printed 912 s.
     - ``.ci/run``'s printed time; the run times in the design notes.
   * - L5
     - ``layout/lna_core.py`` drew every block in 1,300 lines, so a second core could not place the
       same blocks; four fault patches edited that file.
     - blocks reuse
     - One file a block, each drawing into a cell of its own, and an assembly that places and
       wires them. The split left the flattened GDS unchanged (XOR clean) and every patch was
       rebased; the patched GDS of each equals the one before the split.
     - signoff's faults in ``signoff/lna.toml`` and ``signoff/lna_core.toml``; DRC and LVS.

Review of the change for the helper load and the tank supply
------------------------------------------------------------

The fix of K2 and K3 (diode-loaded helper, compensation to GND, tank supply at 330 ohm without the
20 pF, the new rows) was reviewed before it landed by a fresh reviewer who read only the
specification and the changed plan, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - By hand the changed helper loop crosses near 200 to 260 MHz with 40 to 47 degrees, not at
       60 to 89 MHz with 75 to 81 degrees as the plan stated, because the 1.6 kohm zero sits below
       the crossing.
     - wrong figure
     - None needed: a 3 uA step into IREF settles on VB1 and on Q1's current without overshoot at
       all three corners (schematic), which a 45 degree loop would not do, and Tian's injection
       breaks only XMP's gate, so XMPD's own diode loop is not opened. The extracted core reads 74
       to 79 degrees at the corners and crossings.
     - Row bias_loop; the crossings record.
   * - M2
     - After 1 us at 0 V the clamp's trigger node keeps only about half of VDD, so a 10 ns return
       could fire the 4000 um clamp and draw hundreds of mA.
     - misses a row
     - None needed: the clamp's gate stays below 0.22 V in every interruption of the family at
       every corner (extracted, printed by the brown-out bench), so the trigger inverter still
       reads the lagging node as high. Its trip point itself was not measured.
     - Rows brownout_supply_current and brownout_recovery; the brown-out bench's
       clamp_gate_peak_v.

Checked and found sound in that review: headroom at slow_cold (VTANK about 1.26 V, Q1's VCB about
0.4 V), the resistor's 320 ohm, the 330 ohm's noise, the 4 GHz supply peak's path to RFOUT (about
-24 dB), every zap pair and sign by hand, and the XMPD and XMP pair's mismatch, which the loop
absorbs. Not checked by it: pulse heating of the 330 ohm rppd in a zap, VDD's overshoot before the
clamp turns on, and RANGE and RFOUT in zaps.

Review of the plan for the front filter
---------------------------------------

The plan for the filter ahead of the amplifier (lna_hpf) and for a trap in lna's tank was reviewed
before any circuit work by a reviewer who had no part in it. The findings and the figures in the
fixes are for the circuit as built; "Covered by" names rows of ``signoff/lna_hpf.toml`` unless it
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The plan added a front trap's loss r/50 to the noise factor, where by Friis it multiplies:
       F = (1 + r/50) F_LNA. A 1 nH series trap then reads 4.12 dB at tt and 5.24 dB at the ss,
       105 C, 1.35 V crossing.
     - misses nf
     - The filter was sized by its NF at fast_hot, with the coils' loss at the corner's temperature.
       The chain reads 4.27 / 3.81 / 4.87 dB at tt / slow_cold / fast_hot; the rejection rows stay
       pending (design notes, "The front filter of lna_hpf"). lna alone reads 4.87 dB at the ss,
       105 C, 1.35 V crossing, so the chain's NF misses 5 dB there (5.31 dB) and at ff, 105 C,
       1.65 V with wcs passives (5.24 dB), see F2.
     - Row nf at every corner; row nf_hot_crossing; ``make crossings`` on lna_hpf.
   * - H2
     - CIN and L1 cannot tune out a series trap's capacitive in-band reactance: the common base's
       shunt parts move Zin on a circle of 50 ohm diameter, at most about 13 ohm inductive. A 1 nH
       trap left untuned gives S11 of -6.4 dB.
     - misses s11
     - The shunt trap at the pad is inductive in band and, with the series trap's -j20 ohm, forms
       an L match: S11 -12.1 / -13.0 / -11.2 dB high range, -14.9 / -15.3 / -14.1 dB low range.
     - Rows s11_high and s11_low.
   * - H3
     - Rejection taken from V(RFIN) reads nothing for a shunt notch at RFIN and flatters a series
       trap (22.2 against 18.3 dB from the EMF for 0.5 nH).
     - wrong figure
     - The rejection rows take the gain from the source's EMF at both frequencies (figures
       rejemf_* of the ac bench, known answers in ``tests/test_post.py``).
     - Rows rejection_5g8, rejection_wlan and rejection_ism.
   * - H4
     - A 1 dB imbalance limit on every one of 10 samples fails with a 0.72 dB sigma, and Q1's eight
       units alone set a 0.43 dB floor.
     - misses a row
     - Belongs to lna_pd, which is not built.
     - Not yet covered.
   * - H5
     - A 5.8 GHz blocker expands the in-band gain (I0(x) of Q1's swing, about +2.3 dB at -20 dBm,
       slow_cold), so a one-sided drop row would fail on its sign.
     - wrong figure
     - The blocker rows are two-sided (within +-1 dB) and the bench prints Q1's mean current with
       and without the blocker.
     - Row blocker_5g8 of ``signoff/lna.toml`` (-20 dBm) and of ``signoff/lna_hpf.toml``
       (-12 dBm), tt and slow_cold.
   * - H6
     - The tank trap's reactance slope more than doubles the tank's at L_T near 9 nH: the loaded Q
       rises from about 5 to about 11 and the band edges drop by about 4 dB.
     - misses gain_high_band
     - Measured on three drawn variants: the best met the stretch row (14.4 / 13.0 / 13.8 dB) but
       lost 0.6 to 1.0 dB of margin on four binding rows, so it was not kept (design notes,
       "Stretch attempt: 5.8 GHz rejection").
     - The locked rows of ``signoff/lna.toml``; the stretch row stays pending.

Review of the changed plan for the front filter
-----------------------------------------------

The plan as built (two traps as an L match, the rows, the bench arrangement) was read by a fresh
reviewer who had only the specification and that plan, which still carried the first values of
the third attempt (LF1 0.5 nH, LF2 5 nH). The reviewer worked the cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With LF1 0.5 nH and LF2 5 nH the chain's NF reads 5.14 dB at fast_hot (Friis: 4.13 dB of
       lna and 0.80 dB of filter loss at 378 K), so the plan did not keep the NF as it said. The
       stretch NF at tt (4 dB) is missed as well.
     - misses nf
     - The fourth attempt (LF1 0.35 nH at 5.8 GHz, LF2 8 nH at 5.7 GHz) reads 4.27 / 3.81 /
       4.87 dB. The stretch row nf_typical is on lna_hpf and misses at 4.27 dB.
     - Rows nf and nf_typical.
   * - F2
     - At the ss, 105 C, 1.35 V crossing lna alone reads 4.87 dB, which leaves a front filter about
       0.12 dB of loss; no filter of Q = 10 coils can hold 5 dB there.
     - misses nf
     - The row is kept and stays pending with its figure, 5.31 dB. Three attempts lowered lna's
       own NF (design notes, "The NF of lna at the hot crossings"); the second reached 4.88 dB in
       a work tree but changes lna and every view of it, and is not landed.
     - Row nf_hot_crossing (slow_cold at 105 C).
   * - F3
     - By P1dB and the filter's rejection, 1 dB of desense at slow_cold comes near -13 dBm, so the
       blocker row at -12 dBm would miss there.
     - misses a row
     - The two-tone bench runs on the transistors at tt and slow_cold; its figures decide.
     - Row blocker_5g8 at -12 dBm.
   * - F4
     - The behavioural model has no notches and lna's card does not describe lna_hpf (3 dB less
       pad-referred gain), so model rows cannot judge lna_hpf.
     - wrong figure
     - lna_hpf has no model: its P1dB rows come from the transistors' own bisection (the model
       bench run as ``transistors lna_hpf``) and it has no model-agreement row. A model of lna_hpf
       is not built.
     - Rows p1db_high and p1db_low.
   * - F5
     - The rows that the plan could not meet were handled unevenly: the NF miss was not listed, and
       the attempts' figures were not recorded.
     - blocks
     - Every miss is in ``signoff/pending`` with its figure and the attempts' figures are in the
       design notes. The project lists unmet rows as pending rather than marking them out of
       reach.
     - ``signoff/pending``, printed by CI.
   * - F6
     - A view selection with a default branch would run lna in lna_hpf's configuration without an
       error if the view file were missing or wrong, and most rows would pass.
     - wrong figure
     - The selection has no default: a missing view_hpf stops ngspice and any value but 0 and 1
       leaves no amplifier. A test checks each configuration's view file and each shared deck.
     - ``tests/test_views_files.py``.
   * - F7
     - At 2.45 GHz the filter loses less than in band, so the 30 dB row on 2.4 to 2.5 GHz is met
       by lna alone and does not test the filter.
     - minor
     - None: the row states what the receiver rejects there. The filter itself is tested by the
       drawn cell's row and its planted fault.
     - Row hpf_rejection of ``signoff/hpf.toml``; fault hpf_trap_coil_doubled.
   * - F8
     - The drawn cell's row had no limit in the plan.
     - minor
     - Its limit is the schematic's least figure over the corners less 1 dB (5.7 dB), so it holds
       the extraction to the schematic.
     - Row hpf_rejection.

Review of the documents' claims
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The gain step lacked its frequency, the clamp was said never to fire on a returning supply,
       and lna_hpf's NF to miss at two crossings only.
     - wrong figure
     - Narrowed in datasheet, README and pending list.
     - The runs the datasheet names.
