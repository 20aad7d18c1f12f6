Two-range UWB LNA on IHP SG13G2
===============================

The LNA amplifies the antenna's signal of an impulse-radar presence and vital-sign sensor from
7.375 to 8.375 GHz into the sampler that follows. It takes 50 ohm single-ended at RFIN and gives
more than 12 dB of voltage gain, V(RFOUT)/V(RFIN), in its high range. RANGE selects a low range
about 10 dB lower at 7.875 GHz for close targets, so that a strong echo does not overload the
sampler. It runs from 1.35 to 1.65 V and -40 to 105 C with nothing trimmed.

The input is a common-base npn13G2 (eight unit devices) whose emitter sits on the primary L1 of a
transformer. The inverted secondary L2 drives the base, so the input conductance is gm(1 + k n)
with n = sqrt(L2/L1), and about 10 mS of gm gives the 50 ohm match with less current than a plain
common-base stage would need. Q1 runs from a PTAT current through a beta-helper mirror, so
gm = IC/VT and the match hold over temperature and supply. The collector drives a tank (L3 with a
MIM and a loss rppd), and an emitter follower drives the sampler. In the low range an sg13_hv NMOS
switch connects a MIM-coupled rppd across the tank. A 100 ohm rppd and 30 fF MIM from Q1's base to
GND keep the input stable above the band. The gain stage and L3 return to VTANK, fed from VDD
through 330 ohm and bypassed by 2 pF, so supply ripple does not reach RFOUT through the follower.
RFIN and VDD are protected for 2 kV human-body-model zaps by the kit's diodes and an RC-triggered
supply clamp (the ESD cell ``esd``).

Every figure on this sheet names the run that made it and says whether it comes from the extracted
layout ("extracted": the drawn core after Magic's capacitance extraction, with the coil models
around it), the schematic or the behavioural model ("model"). The tables and plots are written by
``make datasheet`` (``lnameas/datasheet.py``), the compression plot by ``make sweeps``
(``lnameas/sweeps.py``), the layout picture by ``make gds`` (``layout/lna_core.py``).

.. image:: plots/gain.png

Pins
----

The IP (subcircuit ``lna`` in ``circuit/lna.spice``) is the drawn core ``lna_core``, the drawn
ESD cell ``esd`` on RFIN and VDD, and the three coils. The coils are lumped models
(``circuit/coils.spice``), so the integrator draws them and joins them to the core's coil ports at
the core's edge.

.. list-table::
   :header-rows: 1

   * - Pin
     - Level
     - Function
   * - RFIN
     - core and IP
     - RF input, 50 ohm, DC at GND through L1. Q1's emitter.
   * - RFOUT
     - core and IP
     - RF output into the sampler from an emitter follower, DC 0.67 V at tt (operating point of
       the model bench's transistor run, extracted).
   * - VDD
     - core and IP
     - Supply, 1.35 to 1.65 V. The ESD cell's clamp sits on it.
   * - GND
     - core and IP
     - Ground and substrate.
   * - RANGE
     - core and IP
     - Static CMOS bit: high (VDD) selects the high range, low (GND) the low range.
   * - B1
     - core
     - Q1's base, to the secondary L2 (the end that swings against RFIN).
   * - VB1
     - core
     - The mirror's low-impedance base bias, to the other end of L2.
   * - C1
     - core
     - Q1's collector and the tank, to L3.
   * - VTANK
     - core
     - The tank's filtered supply, 330 ohm from VDD with 2 pF to GND inside the core, to the other
       end of L3. Nothing else may load it.

The coils that the figures assume are L1 = 1.5 nH, L2 = 2.3 nH with k = 0.7 between them (the
secondary inverted), and L3 = 2.0 nH, each with a Q of 10 at 7.875 GHz and a DC resistance of
1.0, 1.5 and 1.3 ohm. The DC resistance matters in a zap: L1 carries most of a negative zap into
RFIN, and its 1 ohm sets how far RFIN falls below GND. The core's pins are labelled on TopMetal2 at
its edge: RFIN, B1 and VB1 on the west, GND, RANGE and C1 on the south, RFOUT and VTANK on the east
and VDD on the north. The ESD cell (166 x 144 um, ``layout/esd.py``) joins the core's RFIN and VDD.

.. image:: lna_core_layout.png

The core measures 360 x 446 um (``make gds``). Each block is drawn by a file of its own in
``layout/`` into a cell of its own. The gain stage with Q1's eight units and the mirror's four
reference units in one common-centroid array sits at the lower left, the buffer to its right, the
bias mirror above and the PTAT reference at the top. The tank supply's resistor and 2 pF sit in
the column on the right, where the earlier 20 pF of bypass left room.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.35 to 1.65 V, fed through at most 1 nH and 0.2 ohm of lead (every RF bench has this lead)
   * - Bypass on the core
     - none on VDD beyond the blocks' own capacitance; VTANK has 2 pF. With the lead alone, VDD
       rises about 11 dB above the source's ripple near 3.3 GHz (bench ripple), which RFOUT does not
       show. Decoupling on the SoC's supply is the integrator's, and every capacitor added there is
       recharged when the supply returns after an interruption.
   * - Supply interruptions
     - to 0 V or 0.9 V with edges of 10 ns or more and up to 1 us long: the supply current stays
       at or under 4 mA and Q1 is back within 5 % 1 us after the return (rows
       brownout_supply_current and brownout_recovery, eight interruptions a corner)
   * - ESD
     - 2 kV human-body model (100 pF, 1.5 kohm) of both signs into RFIN against GND and against
       VDD and into VDD against GND, unpowered, held by the kit's device limits (rows esd_*).
       RANGE and RFOUT stay on the die and have no protection.
   * - Temperature
     - -40 to 105 C
   * - RANGE
     - a static CMOS level from the SoC's logic on VDD; the benches drive it through 1 kohm
   * - RANGE default
     - none: the pin has no pull device, so it must be driven (a floating RANGE leaves the range
       undefined)
   * - Load at RFOUT
     - the sampler's input, 100 ohm rppd (w = 2 um, l = 0.5 um) in series with 200 fF cap_cmim to
       GND (``benches/sampler_load.spice``)
   * - Source at RFIN
     - 50 ohm; RFIN carries no DC and needs no coupling capacitor

Corners: tt (1.5 V, 27 C, typical passives and HBT), slow_cold (ss, 1.35 V, -40 C, wcs passives
and HBT) and fast_hot (ff, 1.65 V, 105 C, bcs). The supply current at 1.5 V and 27 C is the row
supply_current in the table below.

Performance
-----------

The specification's rows, the project's own rows for stability, large signals and start-up, and
the rows of the model are listed with their limits. Input power is the available power of the
50 ohm source.

The gain step (row gain_step) is judged at 7.875 GHz. Toward the band edges it narrows, because the
high range's tank peaks in band while the shunted low range is much flatter (the gain plot at the
top of this sheet), so that at one band edge it falls below 8 dB at slow_cold and at fast_hot and at
most crossings of supply and temperature.

.. include:: datasheet_tables.rst

Crossings
---------

Every block's shortest bench also ran at the crossings that the ranges allow (``make crossings``,
record in ``doc/crossings.md``, extracted). No row of lna was missed there. The worst cases were:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst value
     - Crossing
   * - High-range gain at 7.875 GHz
     - 15.59 dB
     - ss, 105 C, 1.35 V, wcs passives
   * - High-range gain, least in band
     - 12.63 dB
     - ss, 105 C, 1.35 V, wcs passives
   * - Gain step
     - 8.96 to 9.95 dB
     - ss, 105 C, 1.35 V, wcs / ff, -40 C, 1.65 V, bcs
   * - S11 in band, high range
     - -11.48 dB
     - ff, -40 C, 1.65 V, bcs passives
   * - NF at 7.875 GHz, high range
     - 4.87 dB
     - ss, 105 C, 1.35 V, wcs passives
   * - mu, 0.5 to 100 GHz
     - 1.128
     - ss, 105 C, 1.35 V, wcs passives
   * - mu, 1 MHz to 0.5 GHz
     - 1.103
     - ff, -40 C, 1.65 V, bcs passives
   * - Bias helper phase margin
     - 73.8 deg
     - ff, 105 C, 1.35 V, bcs passives
   * - Supply current after start-up
     - 1.61 to 2.63 mA
     - ss, -40 C, 1.35 V, bcs / ff, 105 C, 1.35 V, bcs

The NF at the ss, 105 C, 1.35 V crossing keeps 0.13 dB to the specification's 5 dB; it was 4.64 dB
before the tank supply went to 330 ohm and 2 pF (see the design notes).

Stability
---------

The LNA is unconditionally stable between 50 ohm ports from 1 MHz to 100 GHz at every corner:
mu stays above 1.1 from 0.5 to 100 GHz and above 1 below 0.5 GHz (rows mu_high_wide, mu_low_wide,
mu_high_below_band and mu_low_below_band, plot below from the sp bench of the datasheet run). The
devices still have gain up to about 100 GHz, which is why the sweep goes that far. Above the band
the secondary's leakage inductance makes Q1's base inductive, and the base damping network holds
the greatest \|S11\| from 15 to 45 GHz below 0.9 (rows s11_hf_high and s11_hf_low).

Behind a bond wire the input sees 0.5 to 2 nH and 150 fF of pad. The kick bench drives a 20 ps
current pulse into RFIN through each of them and measures how far the ringing at RFOUT has decayed
10 ns later (rows kick_bond_05, kick_bond_1 and kick_bond_2). The decay reaches ngspice's numerical
floor, hence the large figures. The bias helper loop's phase margin is the row bias_loop.

.. image:: plots/mu.png

Noise
-----

The noise figure at 7.875 GHz follows the IEEE definition with the source at 290 K (row nf). The
noise contributions table above splits the output noise at tt by part: the coil losses (their Q is
10) and Q1 each give about a third of it, and the tank's loss rppd about a fifth.

.. image:: plots/nf.png

Input match
-----------

.. image:: plots/s11.png

Compression
-----------

Input P1dB is judged on the behavioural model (rows p1db_high and p1db_low), whose knee the model
bench sets from the transistors' own -1 dB level at the same corner. Q1's base is held stiff and
its emitter sits at DC ground, so a large tone raises Q1's mean current and the gain of the low range
first expands a little before it compresses (plot below). The compression and two-tone sweeps of
the model at each corner, with IIP3, and the transistor compression sweep at tt beside the model's,
are recorded in ``doc/sweeps.md`` (``make sweeps``). The plot shows RFOUT over the source's EMF, so
the transistors' input mismatch is in it. The model's IIP3 there follows from its tanh, 9 dB above
its own P1dB, and its third-order term has the opposite sign of the transistors', whose gain first
expands: it does not predict the circuit's IM3, and no two-tone run of the transistors was made.

.. image:: plots/compression_tt.png

Start-up
--------

The PTAT reference starts from a 100 us supply ramp with every node at 0 V at each corner (rows
startup and supply_current). The plot shows the supply current of that ramp from the datasheet
run.

A supply that ramps up from 0 V, or returns after an interruption longer than 1 us, faster than a
few times the supply clamp's trigger time constant (206 kohm and 8 pF, 1.6 us) turns the clamp on
until about that time constant has passed, and the current that it draws then is limited only by the
supply and its lead; the IP still starts. No row holds this case: the start-up rows ramp the supply
in 100 us and the brown-out rows interrupt it for at most 1 us. A copy of the start-up bench's deck
with a 1 us ramp, run once at the three corners outside the rows (extracted), reached the same Q1
current as the 100 us ramp.

.. image:: plots/startup.png

Supply interruptions
--------------------

The brown-out bench interrupts the supply ahead of the lead eight ways at each corner: down to 0 V
and to 0.9 V, with 10 ns and 100 ns edges, for 100 ns and 1 us, with RANGE falling and rising with
the supply. The supply current peaks at 3.88 mA at worst (fast_hot, a return from 0.9 V in 10 ns),
against 2.65 mA in steady operation there, and Q1's current is back within 1e-5 % 1 us after every
return (rows brownout_supply_current and brownout_recovery, ``signoff run signoff/lna.toml``,
extracted). The supply clamp's gate stays below 0.22 V through all of them, so the clamp does not
fire on these returns. A supply that returns faster than 10 ns, or decoupling added on VDD,
raises that peak by C dV/dt.

ESD
---

RFIN and VDD take 2 kV human-body-model zaps (100 pF, 1.5 kohm) of both signs, RFIN against GND
and against VDD and VDD against GND, with the IP unpowered. Every junction and gate stays within
the kit's limits (rows esd_rfin_* and esd_vdd_*): the clamp holds VDD at 2.41 V at most, Q1's
reverse VBE reaches 1.48 V against vbe_max of 1.6 V, and Q1 carries at most 11.8 mA (row
esd_q1_current, at most 22 mA), because the tank supply's 330 ohm sits in its collector path. In
the -2 kV zap into RFIN against VDD Q1's VCE reaches 2.6 V at a few milliamperes with its base
held near GND. RANGE and RFOUT are not protected: they stay on the die, driven by the sensor's
logic and driving the sampler.

Front-filtered view, lna_hpf
----------------------------

lna suits a sensor with no strong 5 GHz transmitter nearby. Where a WLAN radio shares the device,
``lna_hpf`` (``circuit/lna_hpf.spice``) puts a trap filter between the antenna pad and lna, so
that a blocker at 5.8 GHz reaches Q1 about 8 dB weaker. It has the same five pins as lna, and RFIN
is the antenna pad. The pad diodes and the clamp stay on lna's side of the series coil.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Between
     - Job
   * - LF1
     - 0.35 nH, Q = 10 at 7.875 GHz, 0.23 ohm DC
     - RFIN and lna's input
     - series trap coil
   * - XCS
     - 2.15 pF MIM (37.9 x 37.9 um)
     - across LF1
     - series trap, open near 5.8 GHz
   * - LF2
     - 8 nH, Q = 10 at 7.875 GHz, 5.2 ohm DC
     - RFIN and the trap node
     - shunt trap coil
   * - XCP
     - 97 fF MIM (8.06 x 8.06 um)
     - trap node and GND
     - shunt trap, a short near 5.7 GHz

In band the series trap is a capacitor of about -j20 ohm and the shunt trap an inductor, and the
two form an L match, so the input stays matched without a retuning coil. The MIMs are the drawn
cell ``hpf`` (``layout/hpf.py``, 56 x 39 um, its own configuration ``signoff/hpf.toml`` with DRC,
LVS and one row). The coils are lumped models in ``circuit/coils.spice`` (``hpf_coils``), drawn by
the integrator like lna's. The MIMs move by 10 % over the passive corners, so each notch moves by
about 5 %: down at slow_cold and up at fast_hot. The rejection rows take the gain from the
source's EMF, since a shunt notch at the pad would read nothing from V(RFIN). lna_hpf has no
behavioural model: its P1dB rows come from the transistors' own bisection.

.. image:: plots/rejection_hpf.png

.. include:: datasheet_hpf_tables.rst

The filter costs 0.35 to 0.74 dB of NF at the corners (the nf rows of both tables). At 105 C the
chain misses the specification's 5 dB with wcs passives at every crossing run, slow transistors at
either supply among them (5.24 to 5.31 dB), and on typical transistors and passives at 1.35 V by a
few thousandths of a dB (5.005 dB; at 1.5 V it reads 4.99 dB, row nf_hot_crossing's tt column). The
row nf_hot_crossing holds the worst of these, 5.31 dB at ss, 105 C, 1.35 V with wcs passives, where
lna alone reads 4.87 dB. The figures are extracted, from ``signoff sim signoff/lna_hpf.toml noise
--corner slow_cold,tt --at temp=105`` with ``--at vdd=1.35`` or ``--at vdd=1.65``, and from ``make
crossings``, whose record lists the rejection rows' misses at the crossings too. With coils of
Q = 10 and the MIMs' spread, no filter found held both the rejection rows and the NF at fast_hot
(design notes, "The front filter of lna_hpf"), so the 5.8 GHz rejection misses 20 dB at tt (by 0.03
dB) and slow_cold, and the 5.15 to 5.5 GHz rejection at tt and fast_hot. Under a -12 dBm blocker the
wanted output stays within 1 dB, where lna alone loses 4.6 dB (tt) and 7.6 dB (slow_cold) (``signoff
sim signoff/lna.toml blocker --corner tt,slow_cold --at blocker_dbm=-12``, extracted). Q1's mean
current still rises steeply under the blocker in both views, as the blocker table shows.

Views for system simulation
---------------------------

.. list-table::
   :header-rows: 1

   * - View
     - How to get it
   * - Behavioural model
     - ``model/lna.va`` for OpenVAF, compiled to ``build/lna.osdi`` by ``make model``. The model
       card of each corner is committed as ``model/lna_tt.spice``, ``model/lna_slow_cold.spice``
       and ``model/lna_fast_hot.spice``. ``make cards`` writes them again from the model bench on
       the extracted core (``signoff sim signoff/lna.toml model --corner CORNER --samples 0``).
   * - S-parameters
     - ``make touchstone`` writes ``build/touchstone/lna_CORNER_RANGE.s2p`` (Touchstone 2.0, 50 ohm,
       both ranges, tt, slow_cold and fast_hot) from the sp_grid bench on the extracted core. The
       grid is linear from 0.1 to 40 GHz in 25 MHz steps, so the band holds 41 points and mu and
       group delay can be read from the files. Port 2 is RFOUT into 50 ohm behind a DC block,
       without the sampler.
   * - Transistor level
     - ``circuit/lna.spice`` with the extracted core from ``signoff run signoff/lna_core.toml``.

A deck needs three lines for the model: ``pre_osdi`` loads the compiled model, ``.include`` reads
the card of one corner, and an N instance places it with the pins RFIN, RFOUT, VDD, GND and RANGE.
The example below prints the high range's gain into the sampler at tt. Save it as ``example.sp`` and
run it in a folder of its own with the model compiled next to it:

.. code-block:: none

   mkdir -p build/example && cd build/example
   openvaf ../../model/lna.va -o lna.osdi
   cp ../../model/lna_tt.spice .
   ngspice -b example.sp

.. code-block:: none

   LNA model at tt, high range, gain into the sampler at 7.875 GHz
   .include lna_tt.spice
   N1 rfin rfout vdd 0 vdd lna_model
   VDD vdd 0 1.5
   VIN rfin 0 dc 0 ac 1
   RL rfout mid 100
   CL mid 0 200f
   .control
   pre_osdi lna.osdi
   ac lin 1 7.875g 7.875g
   print vdb(rfout)
   .endc
   .end

It prints ``vdb(rfout) = 1.791224e+01``, the model's 17.91 dB. The model bench reads 17.90 dB with
the kit's rppd and MIM as the sampler in place of the ideal ones here.

The model holds, for each range, the transistors' input admittance at 7.875 GHz (a conductance
with a capacitor or an inductor), a second-order band-pass built with ``ddt``, a white input noise
source and tanh compression after the band-pass, then a resistive output with the follower's DC
level. Its supply current is a constant, and current, gain and DC level turn on smoothly above
about 1 V of VDD. It has no harmonics beyond the tanh's, no reverse transmission, no supply
sensitivity in its valid range and no gain expansion. The model bench prints, at each corner, its
gain, noise figure, S11 and P1dB beside the transistors' (row p1db_fit holds the P1dB within
0.5 dB).

Open items
----------

The stretch row rejection_5g8 (10 dB below the in-band gain at 5.8 GHz) is missed at slow_cold and
fast_hot: see its figures in the table. It gates nothing. lna_hpf misses its rows rejection_5g8,
rejection_wlan and nf_hot_crossing. The list of open items at any time is ``signoff/pending``, which
CI prints.
