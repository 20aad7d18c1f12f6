Design notes
============

Each design failure met so far, with its cause and the fix. Figures are from the schematic at the
typical corner unless a note names another corner or the extracted core. "First-cut deck" means a throwaway ngspice deck
around the product files, outside the project.

Helper loop unstable with an rppd sink on VB1
---------------------------------------------

The first helper had the plan's 3.3 kohm rppd sink on VB1, a 4 pF VB1 MIM and a 2 pF Miller
capacitor with a 6 kohm nulling rppd. Tian's double injection in a first-cut deck read a 64 MHz
crossover with no phase margin left. The cause is the output stage: the helper PMOS feeding a resistor
has a voltage gain gm_MP x R_V of about 2 VB1 / Vov, 5 to 10 whatever the sink current, so VB1's pole
(R_V with the MIM, about 12 MHz) sits far below the crossover, and pushing the crossover under it needs
70 pF or more of Miller capacitance.

We replaced the rppd with a diode-connected npn13G2 (Nx = 2). It carries a quarter of Q1's current,
PTAT like Q1, and its 1/gm of about 400 ohm puts VB1's pole near 50 to 80 MHz. With it the same
compensation gave 55 degrees at tt.

Miller zero in the right half plane at fast_hot
-----------------------------------------------

With the diode sink, ``signoff run`` read a 25 degree margin at fast_hot while tt and slow_cold had
55 and 73 degrees. The loop gain flattened near 0 dB while its phase kept falling, the mark of a
right-half-plane zero. At fast_hot the helper NMOS runs at less current, so its 1/gm rose above the
6 kohm nulling resistor. A 9.5 kohm nulling rppd with a 3 pF Miller capacitor moves the zero into
the left half plane at every corner. The loop bench then reads 105, 117 and 80 degrees (tt,
slow_cold, fast_hot, run ``signoff run signoff/lna.toml``). The phase stays above -95 degrees over a
gain shelf near 0 dB from about 15 to 60 MHz, and the gain margin is about 17 dB, so the margin does
not hang on where exactly the first crossing falls.

ngspice's small-signal self-heating has the wrong sign
------------------------------------------------------

The first loop runs read a loop gain of -5900 at DC, while a DC sweep of the same probe showed
ordinary negative feedback with a gain of about 2000. On one npn13G2 (Nx = 1, VCE = 1.5 V,
VBE = 0.8 V) the DC slope of IC against VBE is 4.81 mS, above the isothermal 4.47 mS as self-heating
demands, but ngspice's AC gm reads 4.17 mS from 1 Hz to about 1 MHz. In the helper loop this turns
the reference HBT's tiny output conductance negative below about 10 kHz. With ``selft=0`` on the
mirror's devices the AC and DC results agree. We keep self-heating in every netlist, start the loop
sweep at 100 kHz, where the run with self-heating agrees with an isothermal one within about 3 degrees,
and take the DC loop gain from a DC sweep of the probe source (figure ``loop_dc_db``).

Supply lead detunes the tank
----------------------------

With the tank MIM returned to GND and 2 pF of bypass, 1 nH of supply lead cut the tt gain from 17.1 to
15.3 dB and moved the peak from 7.6 to 8.0 GHz, because the tank's circulating current flowed through
the bypass. The tank MIM now returns to VDD beside L3, and lna_core holds 4 pF undamped plus 20 pF in
series with 5 ohm. With the lead the tt gain is 17.4 dB, against 17.8 dB from a stiff supply
(first-cut deck).

Tail copy had no headroom
-------------------------

The first tail bias copied IREF through an hv PMOS mirror into an NMOS diode. The review of the change
showed that the hv PMOS needs 1.1 to 1.2 V of VSG, so the copy HBT's collector was forward biased by
0.5 to 0.6 V at slow_cold. The tail is now 46 reference areas of npn13G2 whose bases sit on VB1 through
90 ohm and 2 pF, with the reference's degeneration scaled by area (1.3 ohm).

Noise temperature of the source
-------------------------------

An instance ``temp=16.85`` on the source resistor does not make it noise at 290 K in ngspice 45; the
noise came out as if the value were added to the circuit temperature. The noise bench's source
resistor is noiseless (``noisy=0``) and the measurement adds 4 k 290 K 50 ohm, so NF follows the IEEE
definition at every corner. The matched 3 dB pad test covers this path.

Loop margin check too strict
----------------------------

The measurement first refused a loop whose gain at the sweep's start had a phase of -90.5 degrees,
because it tested the real part of T for positive feedback. A dominant pole below the sweep leaves T
just past -90 degrees. The check now refuses a start phase beyond 135 degrees either way.

The input mirror's mismatch
---------------------------

The kit's mismatch model gives every npn13G2 instance a 10 % sigma of area, whatever its Nx. Q1
(one Nx = 8 instance) against the single reference HBT (Nx = 1) had a current ratio with about 14 %
sigma, and the PTAT core's 1 : 8 pair added about 5 % through IREF. In 10 fixed-seed samples of
``signoff sim signoff/lna.toml ac --corner tt`` the high-range gain ran from 15.8 to 21.0 dB and the
high-range S11 reached -8.2 dB; at fast_hot and 1.35 V it reached -7.5 dB.

Q1 is now eight Nx = 1 instances and the reference four, drawn in one common-centroid array, so the
ratio's sigma is 0.1 x sqrt(1/8 + 1/4) = 6.1 %. The PTAT core is 2 : 16 units (3.6 % of IREF). The
reference runs at Q1's current density, so IREF is four units' current (about 120 uA) from a PTAT
output PMOS four times the mirror's width. Two reference units (8.7 % in all) were tried first: one
sample in ten still reached -7.9 dB of S11 at tt. With four units the same runs give a high-range gain
of 15.9 to 18.4 dB (2.5 dB of spread) and S11 of -9.2 dB or better at tt, -9.9 dB at slow_cold and
-9.5 dB at fast_hot (schematic, before the layout; rows s11_high_mismatch and gain_high_mismatch).
On the final extracted core ``signoff run signoff/lna.toml`` gives a high-range gain of 17.7 to
19.9 dB at tt (2.2 dB of spread), 16.2 to 18.2 dB at slow_cold and 18.4 to 20.7 dB at fast_hot, and
S11 of -11.8, -12.8 and -11.0 dB or better.
The reference units moved from the bias mirror's schematic into the gain stage's, so the matched
devices sit in one block and one array.

Helper loop with four reference units
-------------------------------------

Four reference units give the helper loop four times the transconductance. Above the Miller zero the
loop gain has a shelf whose level follows the nulling resistor, and with 3 pF and 9.3 kohm the shelf
crossed 0 dB at 90 MHz with 46 degrees left at slow_cold. Doubling the Miller MIM alone did not move
the crossing. We lowered the nulling rppd to 4.2 kohm and gave the helper NMOS four times the width
and twice the current (22 kohm load), so its 1/gm stays below the nulling resistor at fast_hot; with
a 3.1 kohm nulling resistor the zero moved into the right half plane there (51 degrees) and at
2.1 kohm the loop was unstable. The loop bench reads 90, 84 and 87 degrees (tt, slow_cold, fast_hot,
schematic).

The bench's DC loop gain, taken as the slope of a DC sweep of the probe, read negative once the gain
reached about 80 dB, because the slope (1e-4) fell below ngspice's default tolerances. The DC sweep now
runs with reltol 1e-7, which leaves the AC runs as they were.

Operating point at slow_cold with four reference units
------------------------------------------------------

With the 800 um output PMOS, ngspice's operating point at slow_cold failed in gmin and source stepping
on the reference units' thermal nodes. Turning self-heating off on the four units cured it but moved
Q1's current by 11 %, far more than the 0.3 K that they warm by, so that was not kept. The
recompensated helper (above) converges at every corner and crossing with self-heating on.

Input unstable above the band
-----------------------------

The sp bench swept to 200 GHz showed |S11| above 1 from 25 to 45 GHz in both ranges at every corner
(mu -2.1 near 27 GHz at tt), and a 20 ps kick behind 1 or 2 nH of bond wire grew into an oscillation
near 36 GHz. The cause is L2's leakage inductance (about 1.5 nH) in Q1's base: a common-base device
turns a base impedance Zb into Zb/(1 + beta(jw)) at its emitter, and with beta(jw) = wT/(jw) an
inductive base gives -w^2 Lb/wT, about -200 ohm at 30 GHz.

A 100 ohm rppd in series with a MIM from B1 to GND makes the base capacitive above the leakage's
resonance, which gives positive resistance at the emitter, and damps that resonance. An ideal 50 ohm
with 100 fF cured it too but cost 0.7 dB of NF and took S11 to -7.8 dB, because 100 fF resonates with
the leakage close to the band. With 20 fF the NF did not move, but the review of the change found
|S11| at 0.99 near 24 GHz in the low range at a fast, cold crossing in its own rebuild (0.92 here), so
little wiring inductance in the base would turn it negative. 30 fF keeps |S11| at 0.79 or less from
15 to 45 GHz at the three corners and over mismatch, for 0.03 dB of NF. Rows mu_high_wide,
mu_low_wide (0.5 to 100 GHz), mu_high_below_band, mu_low_below_band (1 MHz to 0.5 GHz), s11_hf_high,
s11_hf_low and s11_hf_low_mismatch (15 to 45 GHz) and the kick rows hold it.

Input match centred lower in current
------------------------------------

The damping network adds boost near the top of the band, and Rin fell to 28 ohm at 8.375 GHz at
fast_hot with Q1 at about 260 uA, so a mismatch sample with more current took S11 to -9.8 dB. The PTAT
resistor rose from 1.71 to 1.84 kohm, and Q1 runs near 245 uA at tt (213 uA read through L1 with the
source's 13 %). The NF rose from 3.56 to 3.71 dB at tt; taking the current down to 180 uA gave S11 of
-18 dB but 4.0 dB of NF, which spends the stretch limit.

Gain step at the crossings
--------------------------

The step is the difference of a high-Q and a low-Q response at 7.875 GHz, so it follows the tank's
tuning: where the tank sits above the band the high range loses gain and the step falls. It also
follows the switch's on resistance, which at 60/0.45 um ran from 50 ohm at tt to 90 ohm at ss,
105 C and 1.35 V, where the gate sees only 1.35 V. On the first extracted core the step ran from
8.3 dB (ss, 105 C, 1.35 V over mismatch) to 10.9 dB (ff, -40 C, 1.65 V), with the NF at 4.85 dB at
the ss, 105 C crossing. The switch is now 120/0.45 um (25 to 45 ohm), the shunt rppd 203 ohm and
the de-Q rppd 970 ohm (Rp near 490 ohm against 390), and the tank MIM 66 fF for the larger drain.
On the extracted core the step then runs from 9.3 to 10.8 dB over the corners, the two hot
crossings and mismatch, and the NF at ss, 105 C, 1.35 V is 4.64 dB (runs of
``signoff sim signoff/crossings/lna_crossings.toml ac`` and ``noise``; every crossing is in
doc/crossings.md).

The extraction merged the reference units
-----------------------------------------

The first extraction of the drawn core gave Q1's current a sigma of 10.7 % over 10 samples at tt,
against 5.7 % on the schematic. The extracted netlist held the four reference units as one
npn13G2 with Nx = 4, and the PTAT core's two unit-side devices as one with Nx = 2. Magic writes a
device for every emitter, and signoff groups the emitters that share their nets into devices whose
width is one of the Nx values that the schematic uses; the follower (Nx = 4) and the VB1 sink
(Nx = 2) made 4 and 2 such widths, so the units were merged and drew one mismatch sample between
them. The follower and the sink are now four and two Nx = 1 units, and the tail five Nx = 9
devices (45 reference areas, was 4 x 10 + 6), so no group of units has the width of another device.
The extraction then keeps every unit a device of its own, and Q1's current sigma is 5.9 %.

Input match on the extracted core
---------------------------------

With the tank tuned on the extracted core (XCT 7.6 um, 90 fF), Rin fell to 27 to 29 ohm across the
band and S11 to -9.7 dB at fast_hot, -7.8 dB over mismatch. The Cbc feedback from a centred tank
lowers Rin, and the 25 fF of wiring on B1 adds to the base network's boost. Taking the 30 fF damping
MIM down to 20 fF moved Rin by only 1.5 ohm. Lowering Q1's current by 13 % (PTAT rppd 16 um) gave
S11 of -11.5 dB at fast_hot for an NF of 3.90 dB at tt. Lowering L2 from 3.0 to 2.5 nH gave -12.4 dB
(-9.7 dB over mismatch) for 3.75 dB, and 2.2 nH -14.6 dB for 3.85 dB (extracted core, runs of
``signoff sim signoff/lna.toml ac`` and ``noise`` at tt and fast_hot). With the higher tank Rp of
the step's centring (above), L2 is 2.3 nH (n = 1.24, 1 + k n = 1.87, 11.4 ohm of loss for Q = 10):
S11 is -13.1 dB at fast_hot and -11.0 dB over mismatch, for an NF of 3.56 dB at tt.

The schematic alone
-------------------

The blocks' schematics no longer carry estimated wire loads, because the drawn core is what is
simulated and its extraction holds the real ones (about 57 fF on C1, 25 fF on B1, 24 fF on RFIN and
46 fF on RFOUT). The tank is tuned with them, so the schematic alone peaks near 9.4 GHz and reads
12.1 dB of gain and a 6.6 dB step at tt (``signoff sim signoff/lna.toml ac --corner tt
--schematic``). The schematic is the view that LVS compares; its RF figures are not the design's.

Q1's collector above vce_max
----------------------------

Q1's VCE is VDD less a few mV at DC and rises with the tank's swing: at fast_hot the large bench
reads a peak VCE of 1.80 V under the -25 dBm tone of the high range and 1.76 V under the
-15 dBm tone of the low range, and a peak VCB of 1.17 and 1.22 V (extracted core, ``signoff run
signoff/lna.toml``). The model's
vce_max of 1.6 V flags the open-base breakdown BVCEO. Q1's base is not open: L2's 11.4 ohm ties it
to VB1, which the 5 pF MIM holds at RF and the helper loop at DC, with 0.14 ohm at tt and 0.20 ohm
at fast_hot (a DC sweep of a current into VB1 on the extracted core, scratch deck outside the
project). The base thus sees about 12 ohm at DC, so the collector's breakdown is close to BVCBO,
which the model does not give. VCB stays below the model's vbc_max of 5.1 V by more than 3.5 V, and VBE below
vbe_max. We waive vce_max for Q1 on these grounds. One run of the large bench at fast_hot with
ngspice's SOA warnings on (``.option warn=1``, limits vbe_max, vbc_max and vce_max, extracted core)
reported vce_max on Q1's eight units, 1.647 V at most, and nothing on any other device or limit.
ngspice writes a warning at every time step, and the list stopped at its limit of 100,000 warnings at
25 ns, so it covers the RANGE edges and not the tones; the tones' VCE and VCB are the large bench's
own figures above.

Layout notes
------------

The kit allows at most 5625 um2 in one MIM, so the 20 pF bypass is four 5 pF MIMs in the schematic
and the layout. TopMetal2 wider than 30 um needs slits, so each bypass MIM's top plate is taken up
to two TopMetal2 stripes. The large bench sets the shunt node's initial voltage by its extracted
name (xgain_shunt_top), because signoff does not rename nets in an .ic line.

Behavioural model against the transistors
-----------------------------------------

The first model had the plan's fixed 50 ohm input. Its voltage gain, V(RFOUT)/V(RFIN), matched the
transistors at 7.875 GHz, but RFOUT over the source EMF read 12.5 dB where the extracted core gave
10.8 dB at tt: the core's input is about 35 ohm in the high range at 7.875 GHz, so RFIN carries 0.82
of the matched share of the EMF (tone runs of the model bench at -50 dBm, ``signoff sim
signoff/lna.toml model --corner tt``). A system simulation with that model would see 1.7 dB too much
signal. The model bench first set each range's input resistance so that V(RFIN) over the EMF
equalled the transistors' at 7.875 GHz (35.1 and 42.3 ohm at tt). The fresh review of that change
(design review F1) showed that a resistance matches the magnitude and not the phase, so the model's
S11 would be wrong. The model now takes each range's complex input admittance at 7.875 GHz, a
conductance with a capacitor or an inductor, and its S11 equals the transistors' there at every
corner (-14.6 and -21.4 dB at tt, ``signoff sim signoff/lna.toml model --corner
tt,slow_cold,fast_hot``). The compression knee and the input noise are referred to RFIN through
\|V(RFIN)/EMF\|.

The first noise fit set the model's input noise from the transistors' noise figure alone. Both
benches load RFOUT with the sampler, whose rppd is noisy, so the model counted that noise twice.
At fast_hot with the buffer fault planted the model read 4.70 dB against 4.53 dB on the transistors.
The bench now runs the model once at unity gain with no input noise, and gives the model only what
remains of the transistors' input noise after the sampler's share. The two noise figures now agree
to the printed digit at tt (3.558 dB high range, 5.973 dB low range).

The first compression plot of ``make sweeps`` drew the model 19 dB below the transistors in the
high range. The fit's last model run is the one at unity gain, and its card was still in the run
folder when the sweep bench ran the model. The fit now writes the final card before it returns;
the P1dB figures, which are relative to each sweep's own small-signal gain, did not change.

A first probe of the model fault (the buffer's tail at 5 unit areas in place of 45) moved the
model's high-range P1dB from -24.8 to -35.1 dBm at tt, -35.9 dBm at slow_cold and -33.9 dBm at
fast_hot (``signoff sim signoff/lna.toml model`` on a patched copy). The fault is caught at tt and
slow_cold; fast_hot alone would not catch it, because the hot follower runs at more current.

Stretch attempt: 5.8 GHz rejection
----------------------------------

The rejection at 5.8 GHz (the least in-band gain less the gain at 5.8 GHz, high range) reads 9.8,
8.0 and 9.2 dB at tt, slow_cold and fast_hot against the stretch goal of 10 dB. It is set by the
tank's loaded Q, about 6. The one recorded attempt raised the tank's loss rppd XRDQ from 1 x 3.5 um
(970 ohm) to 1 x 5 um (about 1.35 kohm) for a higher Q, and XRSH from 2 x 1.3 um to 2 x 1.6 um so
that the low range rose with it. On the extracted core (a patched copy, ``signoff sim
signoff/lna.toml ac noise sp --corner tt,slow_cold,fast_hot --samples 0``) the rejection became
10.4, 8.3 and 9.9 dB. The NF improved by 0.17 to 0.19 dB and mu did not move, but the step rose to
11.10 dB at tt (0.9 dB from its upper limit, was 1.3 dB) and S11 of the high range rose to
-12.4 dB at fast_hot (was -13.1 dB). Binding rows lost margin and slow_cold still missed by 1.7 dB,
so the change was not kept. At slow_cold the wcs MIMs pull the tank's centre down, and the lower
band edge, not the peak, sets the rejection there.

The second recorded attempt put a series trap from C1 to VTANK: a 9 nH coil (Q = 10 at 7.875 GHz,
5.9 ohm DC, the model of the other coils) and a MIM, drawn in the gain stage with a new core pin
for the tap between them, so that the trap's in-band loss took the place of the de-Q rppd. Each
variant was drawn (DRC and LVS of lna_core clean) and run on the extracted core with ``signoff sim
signoff/lna.toml ac``, ``noise`` and ``sp`` at the three corners, in a separate work tree:

.. list-table::
   :header-rows: 1

   * - Variant
     - Least in-band gain (dB)
     - Step (dB)
     - S11 high (dB)
     - NF (dB)
     - rejection_5g8 (dB)
   * - Signed-off circuit
     - 15.82 / 13.53 / 15.45
     - 10.28 / 9.66 / 9.99
     - -12.74 / -13.79 / -11.74
     - 3.77 / 3.46 / 4.13
     - 10.50 / 8.61 / 9.73
   * - 85 fF trap in place of XRDQ
     - 9.23 / 9.74 / 8.76
     - 5.63 / 7.56 / 4.08
     - -7.56 / -7.96 / -9.43
     - 3.60 / 3.17 / 4.08
     - 12.70 / 12.83 / 12.69
   * - Same, tank MIM 112 fF, XRSH 281 ohm
     - 14.21 / 12.23 / 12.56
     - 11.04 / 9.45 / 9.08
     - -10.88 / -12.23 / -9.65
     - 3.44 / 3.20 / 3.80
     - 16.64 / 14.01 / 15.73
   * - 102 fF trap, XRDQ 2.5 kohm, tank MIM 105 fF, XRSH 197 ohm
     - 13.69 / 12.59 / 12.50
     - 10.97 / 10.17 / 9.55
     - -11.92 / -13.14 / -10.80
     - 3.66 / 3.37 / 4.04
     - 14.37 / 12.99 / 13.76

Figures are tt / slow_cold / fast_hot. The trap's reactance slope raises the tank's loaded Q, so the
band centre's spread over the corners reaches the band edges and the step. The best variant met the
stretch row and every binding row, but it lost 1.0 dB of margin on the least in-band gain, 0.9 dB
on S11, 0.6 dB on the step and 0.7 dB on the step over mismatch (10 samples a corner: 8.74 dB at
fast_hot), and one mismatch sample's least in-band gain fell to 9.68 dB at fast_hot. The 9 nH coil
would also be the largest on the chip. The trap was not kept, and lna stays as signed off. The
rejection at 5.8 GHz is the front filter's job (below).

The front filter of lna_hpf
---------------------------

lna_hpf puts two traps between the antenna pad and lna's input. A series trap (LF1 0.35 nH in
parallel with a 2.15 pF MIM) is open near 5.8 GHz, and a shunt trap (LF2 8 nH in series with a
97 fF MIM to GND) shorts the pad near 5.7 GHz. In band the series trap is a capacitor of about
-j20 ohm and the shunt trap an inductor, and the two form an L match, so no retuning coil is needed
(a common-base input's own shunt parts cannot tune out a series capacitance, design review H2). The
pad diodes and clamp stay in lna, behind LF1, which carries a zap's current with 0.23 ohm.

The noise figure leaves the filter very little. A loss ahead of the LNA multiplies its noise factor,
lna alone reads 4.13 dB at fast_hot, and a coil of Q = 10 costs about 0.1 dB of NF for every
500 ohm of its parallel loss at 105 C. The MIMs spread by 10 % over the passive corners, so each
notch moves by 5 %: down at slow_cold, where 5.8 GHz loses rejection, and up at fast_hot, where
5.15 GHz does. The attempts, each on the extracted lna core at the three corners (tt / slow_cold /
fast_hot):

1. A shunt trap (2 nH, notch at 5.5 to 5.7 GHz) with a shunt MIM that cancels its inductance in band:
   18.6 to 20.8 dB at 5.8 GHz, but 4.63 to 4.75 dB of NF at tt and 5.06 to 5.19 dB at fast_hot; 4 nH
   gave 15.5 to 17.4 dB for 4.61 to 4.68 dB at fast_hot. Scratch decks built from the ac and noise
   benches' own netlists, run at tt and fast_hot only, with ideal capacitors.
2. A series parallel-LC trap (0.3 or 0.5 nH, 5.5 GHz) with a series coil that tunes out its in-band
   capacitance: 13.2 to 15.5 dB at 5.8 GHz for 4.35 to 4.50 dB of NF at fast_hot. The same scratch
   decks, tt and fast_hot.
3. Series and shunt traps as an L match, LF1 0.5 nH at 5.6 GHz and LF2 5 nH at 5.5 GHz, drawn:
   rejection at 5.8 GHz 21.3 / 15.3 / 26.0 dB, on 5.15 to 5.5 GHz 25.1 / 21.9 / 21.0 dB, NF 4.47 /
   3.97 / 5.14 dB (``signoff sim signoff/lna_hpf.toml ac`` and ``noise``). The NF misses at fast_hot.
4. The same with the values retuned for the NF, from a grid over 135 points (coils 0.35 to 0.6 nH
   and 4 to 8 nH, notches 5.2 to 6.2 GHz, MIM corners included): LF1 0.35 nH at 5.8 GHz and LF2 8 nH
   at 5.7 GHz. This is the circuit. Rejection at 5.8 GHz 19.97 / 14.84 / 21.23 dB, on 5.15 to
   5.5 GHz 19.63 / 20.40 / 17.25 dB, on 2.4 to 2.5 GHz 32.4 / 31.5 / 32.0 dB, NF 4.27 / 3.81 /
   4.87 dB (``signoff run signoff/lna_hpf.toml``). Over
   the grid no point held both rejection rows at every corner, and none reached more than 18.1 dB at
   the worst corner even at 5.6 dB of NF.

5. A wider search over 23 topologies of one to three coils (shunt traps at the pad and at lna's
   input, series traps, high-pass T sections, in-band series resonators, MIM-coupled tanks), on a
   linear model of the extracted lna at each corner that matched ngspice to 0.01 dB, with its
   best points run again in the scratch decks (96 ngspice runs). At NF <= 4.95 dB at every
   corner the best worst-corner rejection was 17.1 dB (a series trap with a shunt trap at lna's
   input, 4.94 dB at fast_hot). Holding both rejection rows took 5.26 dB of NF at fast_hot (three
   traps). With Q = 15 coils the two-coil filter would reach 20.6 dB at 4.95 dB (model only). The
   two-coil point trades 0.07 dB of the NF's margin for 2.3 dB of rejection at slow_cold and no
   more on 5.15 to 5.5 GHz, so the circuit keeps attempt 4.

The NF is a row of the specification and the rejection rows are the project's own, so the filter
keeps the NF, and the two rejection rows stay pending with these records. What would close them is a
lower NF of lna itself (its de-Q rppd gives 19 % of the output noise and its coils 33 %), coils of a
higher Q than the models' 10, or MIMs that track each other closer than the corners allow.

Coil DC resistance and the ESD zap
----------------------------------

The first coil models put each coil's whole Q = 10 loss in one series resistor, so L1 also had
7.42 ohm of DC resistance. The fresh review of the protection plan (design review G1) showed that
this resistor, not the ESD diodes, set RFIN's swing in a human-body zap: the kit's 2 kV diodes have
5.7 to 8.3 ohm of series resistance, so L1 kept most of the current and RFIN reached 5 to 6 V with
any diodes that fit the input. A spiral on TopMetal2 has far less DC resistance than its loss at
8 GHz, where the skin effect crowds the current.

Every coil is now its DC resistance (L1 1.0, L2 1.5 and L3 1.3 ohm, about 10 mohm/sq over 70 to
150 squares of TopMetal2), an inner inductance and a skin-effect section (Rx parallel to Lx, corner
at 1 GHz) in series. The section is sized so that each coil still has its stated inductance and a
Q of 10 at 7.875 GHz, with 7.41 to 7.43 ohm of loss across the band for L1. Below 100 MHz Lx
shorts Rx, so the zap sees the DC resistance.

A first try put the remaining loss in a resistor parallel to each inner inductance. The secondary
carries almost no current, because it only drives Q1's base, so a parallel loss across it loaded
the transformer where a series loss does not. S11 rose to -12.3, -13.0 and -11.6 dB and the NF to
3.74, 3.44 and 4.06 dB (tt, slow_cold, fast_hot), so that form was dropped.

The mirror's reference units carried 14.8 ohm of emitter resistance (twice L1's old 7.42 ohm) and
the buffer's tail 1.36 ohm, so that both saw Q1's emitter drop. With L1 at 1.0 ohm that drop is
0.25 mV, about 1 % of Q1's current, and an rppd of 2 ohm would need about 100 um of width for its
contact heads. Both resistors are gone and their emitters go straight to GND (the layout keeps the
tail's ground strips where XRTAIL was). On the extracted core (``signoff sim signoff/lna.toml ac
noise sp --corner tt,slow_cold,fast_hot --samples 0``, before the ESD block) the high-range gain
reads 18.44, 16.83 and 19.17 dB, S11 -14.5, -15.7 and -13.3 dB, the NF 3.59, 3.31 and 3.91 dB and
the least mu from 0.5 to 100 GHz 1.130, against 18.56, 16.99 and 19.25 dB, -14.2, -15.3 and
-13.1 dB, 3.56, 3.27 and 3.88 dB and 1.131 before. The helper loop's phase margin is 78.6 to
81.1 degrees (loop bench, same run). The start-up bench reads Q1's current through L1 with the
50 ohm source connected, which now takes 1/51 of the emitter current rather than 13 %, so it reads
236 uA at tt where it read 213 uA.

Pad protection
--------------

RFIN and VDD face the chip's pads, so the ESD block (``circuit/esd.spice``, drawn by
``layout/esd.py``) holds the kit's diodevdd_2kv from RFIN to VDD, diodevss_2kv from GND to RFIN and
an RC-triggered supply clamp of our own, because the kit's nmoscl clamps have no ngspice model. RANGE
and RFOUT stay on the die and have none. The HBM bench (``benches/esd.sp``) zaps the unpowered IP
from 100 pF through 1.5 kohm and 7.5 uH, at +-2 kV into RFIN and into VDD against GND and into RFIN
against VDD. Its limits come from the kit's cards: vbe_max 1.6 V and vbc_max 5.1 V of the npn13G2
card (``sg13g2_hbt_mod.lib``), VGS_MAX, VGD_MAX and VDS_MAX of 3.0 V of the sg13_hv cards
(``sg13g2_moshv_parm.lib``), and the diodes' breakdown of 11.28 and 11.81 V
(``sg13g2_esd.lib``).

The clamp released too early at first. With a 500 ns trigger and 2000 um of clamp VDD read 3.35 V
at the zap's peak and still 3.3 V at 600 ns, because the tester's capacitor keeps driving for about
1 us. The trigger is now 206 kohm and 8 pF (1.6 us) and the clamp 4000 um, which hold VDD at 2.26
to 2.32 V at every corner. A 100 um trigger PMOS let VDD reach 2.70 V on the zap's first edge while
it charged the clamp's gates (slow_cold), so the PMOS is 200 um. The inverter's 80 um NMOS holds the
gates down while the trigger node lags a supply that returns from a dip. In scratch runs on the
extracted core the clamp drew at most 17 uA on the return from a 0.9 V dip with 100 ns edges
(mostly drain displacement current, gate under 50 mV), 0.17 uA through the 100 us start-up ramp
and 93 nA at 1.65 V and 105 C.

ngspice joins every port named GND to node 0, so a zap against VDD first had the IP's ground tied
to the tester's. The bench gives the tester a ground node of its own.

With the first coil models L1's 7.42 ohm carried 0.8 A of a +2 kV zap and RFIN reached 6 V, so
Q1's emitter-base junction saw -5.8 V. Five attempts to lift B1 with RFIN, in scratch decks at tt
with those coils, moved the damage rather than removing it: an npn13G2 Nx=9 as a diode from RFIN to
B1 gave 1.31 V but drove the current through L2 into VB1's two sink units, whose model temperature
rose by 533 K before the run stopped; diodevdd_2kv in its place gave 1.93 V (sinks at 495 K); the
same diode behind 100 ohm 4.32 V; two Nx=1 units 2.75 V, and that run stopped on the units
themselves. With the coils' DC resistance (``Coil DC resistance and the ESD zap`` above) no device
on B1 is needed: +2 kV into RFIN puts 1.23 V on RFIN and 1.46 V of reverse bias on Q1's
emitter-base junction at tt and slow_cold, and every row holds at 2 kV at those corners
(``signoff sim signoff/lna.toml esd --corner tt,slow_cold,fast_hot --samples 0``, extracted core).

A negative zap into RFIN against VDD turns Q1 on. The clamp holds VDD 2.2 to 2.3 V above GND and
L1 and the diode hold RFIN about 1.1 V below it, so Q1's base, which VB1 holds near GND, is forward
biased. With L3 returned straight to VDD, Q1 conducted 0.09 to 0.12 A at a VCE of 3.2 to 3.3 V
(0.30 to 0.34 W at tt and slow_cold), and at fast_hot the -2 kV run stopped at 29 ns on a VB1 sink
unit; every row then held at 1.5 kV there (``signoff sim signoff/lna.toml esd --corner fast_hot
--at vzap_rfin=1000,1500 --samples 0``). The tank supply filter (below) puts 15 ohm in Q1's
collector path, and with it Q1's VCE stays at 1.63 V and its dissipation at 0.18 W at fast_hot, so
every RFIN and VDD row holds at 2 kV at every corner (``signoff run signoff/lna.toml``, extracted
core). Q1's VCE in that zap is still above the card's vce_max of 1.6 V, which the bench prints and
no row judges; Q1's base is driven, not open, during it. The rows of the VDD zaps are run with the
RFIN zaps at 300 V, so that a stopped RFIN run cannot void them. (That run is gone: each run of the
ESD bench now holds one pin pair, and with 330 ohm in the tank feed the -2 kV zap into RFIN against
VDD no longer stops, see below.)

The first planted fault swapped the trigger's rppd and MIM in the schematic only. Once the cell was
simulated from its drawn layout's own netlist, signoff refused the patched copy because its
schematic no longer matched the layout, so nothing was judged. A clamp with one unit in place of
eight, patched in all three files, stopped the run (a crash, which is no catch). The fault kept is
the clamp with four units, which reads 3.29 V on VDD at tt against 3.0 V.

The drawn cell puts 80 to 84 fF on RFIN, where the diodes' junctions alone have 54 fF: the diode
PCells' own PAD combs and bars add about 28 fF among the VDD and VSS metal. The input MIM XCIN fell
from 75 to 21 fF for the junctions, and with the drawn cell the high-range S11 reads -13.7, -14.6
and -12.7 dB and no worse than -11.0 dB over 10 mismatch samples (``signoff sim signoff/lna.toml
ac --corner tt,slow_cold,fast_hot``, extracted). The cell's own row first asked for 60 fF, the
estimate for the junctions, and was set to 90 fF once the match had been checked with the drawn
cell. signoff does not extract the kit's ESD diodes with Magic, so the cell is simulated from
``layout/esd_extracted.spice``: the schematic with Magic's wiring capacitance between its nets.

Supply ripple and the tank supply
---------------------------------

The follower copies C1, and L3 tied C1 to VDD at DC, so ripple on VDD reached RFOUT one to one, and
near 1 GHz the lead rang with the 24 pF bypass (Q 1.6 to 2.1): RFOUT read 5.6 to 7.2 dB above the
ripple source (bench ripple on the signed-off core). No bypass on VDD can fix this, because RFOUT
follows VDD within 0.1 dB from 200 MHz to 2 GHz and any DC-blocked bypass lifts VDD above the source
somewhere below the lead's resonance (a hand model with up to 100 pF still left RFOUT 0.2 dB above
it; the fresh review found the same, design review G4). The gain stage and L3 now return to VTANK,
a new core pin fed from VDD through 15 ohm, and the old bypass sits on VTANK. Q1's current drops
4 mV across the resistor. 20 ohm would let the lead reach a Q of 1 with 1.5 pF more on VDD, which
the clamp brings, so it is 15 ohm. Two variants were dropped: L3 alone on VTANK raised the NF by
0.4 dB and cut the slow_cold gain by 2 dB, and 24 pF straight on VTANK raised the step to 11.6 dB
at fast_hot.

Helper stage after a supply dip
-------------------------------

At 0.9 V the helper NMOS is in triode. On the return helper_drain must rise at 6 to 7.5 mV/ns,
which the 22 kohm load (about 35 uA into 6 pF) could not supply, so the PMOS's gate lagged, VB1
rose and Q1 reached 1.7 mA and the supply 13 mA. A capacitor from VDD to the gate cost margin
(2 pF: 49 degrees at fast_hot and still 12 mA; 9 pF: 27 degrees and 8.7 mA; design review G5). The
stage now runs at twice the current (11 kohm, 64 um NMOS) with 4 pF and 3.2 kohm of compensation,
and the supply peaks at 3.4 mA at fast_hot with the ESD cell in place (bench brownout). The same
change cut the recovery from a 50 ns, 0 dBm burst from about 150 ns to 10 to 26 ns (gain within
1 dB; ``benches/recovery_long.sp`` in ``signoff/datasheet/lna_datasheet.toml``, before the ESD
merge). The planted fault helper_load_halved (the load back at 22 kohm) is caught by
brownout_supply_current.

Q1 carried the negative zap into RFIN
-------------------------------------

In the -2 kV zap into RFIN against VDD the clamp holds VDD 2.2 to 2.4 V above GND, and L1's 1 ohm
(which takes about 1.1 A of the 1.2 A) holds RFIN about 1.1 V below it. Q1's base sits on VB1 near
GND, so Q1 is forward biased by about 1.2 V, and with 15 ohm in its collector path it conducted
0.09 to 0.12 A, 11 to 15 mA a unit, at a VCE of 1.6 to 2.0 V (design review K2). The kit's typical
card puts npn13G2's peak fT at 2.8 mA a unit and half of it near 8.3 mA, so the model no longer
described the device there. Neither a lower clamp voltage nor a larger diode helps, because the
emitter is pulled down by L1 and not by the diode. The tank supply resistor is the one element in
series with Q1's collector and outside the RF path, so it went from 15 to 330 ohm (rppd 2 x 2.2 um).
On the schematic the current through L3 then peaks at 13 to 15 mA in the first nanosecond, while
the tank's own capacitors discharge, and settles near 5 mA; the -2 kV zap into RFIN against GND fell
from 16 to 20 mA to 8 to 9 mA. Q1's 0.17 to 0.33 mA drop 55 to 110 mV across the resistor, which
leaves Q1 a VCB of about 0.4 V at slow_cold.

On the extracted core at tt L3's current peaks at 11.8 mA in the -2 kV zap into RFIN against VDD and
at 7.5 mA against GND, and Q1 dissipates at most 8.5 mW (``signoff sim signoff/lna.toml esd
--corner tt --samples 0``). Q1's VCE in the zap against VDD now reaches 2.6 V, since the resistor
no longer drops most of the supply, while the current is a few milliamperes and the base is held
near GND. The project row esd_q1_current holds L3's peak current in every zap at 22 mA, Q1's peak-fT current
for eight units. A row on Q1's VCE would not do: the +2 kV zap into VDD puts about 2.3 V on Q1's VCE
with almost no current, and that case is the vce_max statement's (Q1's base is held at low
impedance by the helper and the sinks while the clamp holds VDD).

Supply interruptions and the helper's load
------------------------------------------

The brown-out row held one dip, to 0.9 V with 100 ns edges. Faster and deeper interruptions surged
the supply (design review K3): on a 10 ns return from 0.9 V the helper's 11 kohm load left
helper_drain where it was while VDD rose, XMP's VSG grew by up to 0.75 V, VB1 rose and Q1 reached
5 mA and the supply 38 mA at fast_hot; after an interruption to 0 V the supply peaked at 17 to
22 mA (schematic, eight cases a corner). These were tried on the schematic at fast_hot, with the
0.9 V, 10 ns case as the measure:

* 10 pF from VDD to helper_drain: 17 mA, and the loop's margin fell to 37 to 43 degrees.
* A diode-connected PMOS equal to XMP as the load, Miller compensation kept: 7.9 mA, 95 degrees.
  The helper stage's gain is now about one, so the 4 pF across it only slows helper_drain.
* The same with the 4 pF and its resistor returned to GND: 5.3 mA and 74 to 80 degrees. 8 pF
  without the resistor gave 61 degrees, but Q1 overshot to 0.9 mA on restarting from 0 V.
* XMP and XMPD at 120 um, or 1 um long, 0.5 to 4 pF from VDD to the PTAT mirror's gate, or 8 pF on
  VB1: within 0.1 mA of the line above.

What remained was charge. The 20 pF behind 5 ohm on VTANK recharged through the new 330 ohm for
tens of nanoseconds after the return, and removing it brought the case to 3.90 mA. The last 0.1 to
0.3 mA is the PTAT reference's own overshoot (XP3's current rises from 163 to 218 uA for about
40 ns, and the helper follows it faithfully) and the capacitance left on VDD and VTANK. With the tank
return at 2 pF instead of 4 pF the extracted core reads 3.88 mA in that case at fast_hot (``signoff
sim signoff/lna.toml brownout --corner fast_hot --at depth=0.9 --at edge=1e-8 --at length=1e-6``),
3 % inside the row, and Q1 is back within 1e-5 % 1 us after every return. The clamp's gate stays
below 0.22 V in every case, so the RC trigger does not fire on a return from 0 V after 1 us. The
planted fault helper_compensation_on_drain puts the compensation resistor back on helper_drain
(9.6 mA on the schematic with 67 degrees of margin, so the loop row alone would not see it).

The trade: the helper loop's DC gain fell from 66 to 73 dB to 51 to 55 dB, which moves VB1 by well
under a millivolt, and its phase margin is 74 to 79 degrees on the extracted core. A 3 uA step into
IREF settles on VB1 and on Q1's current without overshoot at every corner (schematic), which agrees
with that margin rather than with the 40 to 47 degrees of a hand estimate in the fresh review (M1).
The 2 pF return cost 0.36 dB of gain at tt and 0.78 dB at fast_hot and centred the step (9.7 to
10.3 dB). The tank supply's change cost noise figure: 4.13 dB at fast_hot against 3.94 dB before,
and 4.87 dB at the ss, 105 C, 1.35 V crossing against 4.64 dB, of which 0.06 dB is the 2 pF against
4 pF (``signoff sim signoff/lna.toml noise --corner slow_cold --at temp=105 --samples 0``,
extracted). That crossing keeps 0.13 dB to the specification's 5 dB. With the bypass behind 330 ohm, VDD's only capacitance is its own (the clamp's drains and
the blocks on it), and VDD now rises 11 dB above the ripple source near 3.3 GHz (it was 1 dB near
1 GHz). RFOUT stays 0.4 to 0.6 dB below the ripple from 10 MHz to 2 GHz (row supply_ripple), the
stability rows hold with the lead in place, and a damping network on VDD was not added, because any
capacitance there adds C dV/dt to the supply peak that the brown-out row holds. The RANGE edges now
settle more slowly: RFOUT is within 2 mV 10.2 to 15.6 ns after RANGE falls (6.6 ns before, against
20 ns) and 4.0 ns after it rises (0.16 ns before), from ``signoff run signoff/lna.toml``; the
cause of the slower fall was not analysed further.

The run time of the large bench
-------------------------------

The large bench, one 285 ns transient at a 2 ps step, took 14.6 minutes at tt, 15 at slow_cold and
24.5 at fast_hot on the extracted core, close to signoff's limit of 30 minutes for one run once the
configurations share the cores (design review K4). The number of time points and Newton iterations
was the same at every corner. The difference was the Sparse solver's pivot order, which ngspice
fixes at the first factorization: at fast_hot it left 10,712 fill-ins against 1,027 at slow_cold,
and factoring took 598 s against 104 s. Timed on a 10 ns window of the low-range tone at fast_hot,
the ESD cell's eight wiring capacitors were what moved the order (51.6 s, against 36.0 s with the
cell's schematic and 32.9 s without the cell), while the tank filter and the coils' skin sections
cost nothing measurable. KLU (``.option klu``) gives the same time points and figures to the last
printed digit on that window, with 2,607 fill-ins, so both decks that came out of the large bench
use it. The noise decks keep the default solver, which .noise needs.

The bench is split: range_edges (the RANGE edges, 80 ns, every corner) runs in 143 to 220 s, and
tones runs at fast_hot only, where its rows are. As one 225 ns run with both tones it took 541 s
alone and 900 s in the full sign-off run, so it became two 120 ns runs, one a range, each with the
tone starting at 20 ns from the operating point of its range (VB1's shift is now taken against that
range's own idle value). A 3 or 4 ps maximum step would have halved the run but moved the VB1 shift
by 2.5 or 5 %, so the 2 ps step stays. The ESD bench runs one pin pair a run, both signs, in 110 to
138 s. Figures before and after the first split agreed (settling, VB1 shift and Q1's current to the
printed digit, the ESD rows within 0.04 mV, on the circuit before this change).

On the final circuit, the clean-clone ``.ci/run`` of 74b9daf (empty HOME, 8 cores, three
configurations side by side) took 912 s: 60 s of tests, then the lna sign-off's spec in 408 s and
its five faults in 418 s. The longest single runs were the two tones runs at fast_hot (229 and
236 s); each ESD pin pair ran in at most 61 s and each range_edges corner in 113 to 130 s (run
folders' file times of that run).

With lna_hpf and the filter's cell added, the clean-clone ``.ci/run`` of 16cfdb4 (empty HOME,
8 cores, five configurations side by side) took 1263 s: 53 s of tests, then the lna sign-off's
spec in 757 s and its five faults in 427 s, which remain the critical path, while lna_hpf's spec
took 479 s beside them. The longest single runs were lna_hpf's blocker runs (422 s at tt, 367 s
at slow_cold) and the two tones runs at fast_hot (363 and 370 s); run folders' file times of that
run.

The NF of lna at the hot crossings
----------------------------------

lna_hpf's row nf_hot_crossing misses because lna alone reads 4.87 dB at ss, 105 C, 1.35 V with
wcs passives, which leaves a front filter about 0.12 dB of loss. Three attempts lowered lna's own
NF, each drawn (DRC and LVS of lna_core clean) and run in a separate work tree on the extracted
core (``signoff sim signoff/lna.toml ac``, ``noise`` and ``sp`` at the three corners, ``noise
--corner slow_cold --at temp=105`` on lna and on lna_hpf, and ac over 10 mismatch samples a
corner). Figures are tt / slow_cold / fast_hot:

.. list-table::
   :header-rows: 1

   * - Change
     - NF (dB)
     - S11 high (dB)
     - Step (dB)
     - Hot crossing, lna / lna_hpf (dB)
     - Worst S11 high over mismatch (dB)
   * - Signed-off circuit
     - 3.77 / 3.46 / 4.13
     - -12.74 / -13.79 / -11.74
     - 10.28 / 9.66 / 9.99
     - 4.87 / 5.31
     - -9.52 (fast_hot, ``make datasheet``)
   * - 1. XRDQ 970 ohm to 4.1 kohm, XRSH 203 to about 530 ohm
     - 3.23 / 2.98 / 3.52
     - -9.57 / -10.52 / -8.72
     - 10.99 / 9.58 / 10.36
     - 4.30 / 4.73
     - -6.95 (fast_hot), misses -8 dB
   * - 2. as 1, XRSH 476 ohm, XCIN 21 to 14 fF, L2 2.3 to 1.85 nH
     - 3.39 / 3.12 / 3.70
     - -12.88 / -14.34 / -11.54
     - 10.70 / 9.62 / 9.95
     - 4.47 / 4.88
     - -9.22 (fast_hot)
   * - 3. as 2, L2 1.7 nH
     - 3.33 / 3.06 / 3.65
     - -12.92 / -14.62 / -11.49
     - 10.62 / 9.61 / 9.85
     - 4.39 / 4.79
     - -9.18 (fast_hot)

A higher tank Rp lowers the de-Q rppd's and the buffer's share of the noise against the tank's
gain, but Q1's Cbc feedback lowers the input resistance as Rp rises, so the match pays (attempt
1). A smaller secondary lowers the boost and brings the input back near 30 ohm. Attempt 3's sp
bench lost its operating point at fast_hot, so its stability rows were not measured there.
Attempt 2 brings lna_hpf to 4.88 dB at the crossing (4.81 dB at ff, 105 C, 1.65 V, wcs) and
3.85 dB at tt. Every lna bench was also run with ``signoff sim`` at its rows' corners, and every row
held, with margin lost on the step (0.42 dB), S11 high (0.2 dB, 0.3 dB over mismatch), P1dB (3 dB,
now -28.5 and -19.4 dBm), the model's P1dB fit (0.29 dB of 0.5) and Q1's zap current (12.8 mA of
22). It changes the coil set that the integrator draws (L2 from 2.3 to 1.85 nH), two fault
patches, the model cards and every view of lna, and no full sign-off run was made of it, so it
was not landed in this change. The row stays pending until such a change lands.

Benches shared by lna and lna_hpf
---------------------------------

The ac, noise, sp, kick, startup and blocker decks serve both views. ngspice expands subcircuits
before it evaluates ``.if``, so a deck includes both top cells and picks one with ``.if`` on
view_hpf, which each configuration sets in a one-line file of its spice include list
(``benches/view_lna.spice``, ``benches/view_lna_hpf.spice``). The selection has no default
branch: a view file that was left out stops ngspice on the undefined parameter, and any other value
leaves the deck without an amplifier (design review F6). lna_hpf keeps lna's instance names
(XCORE, XESD, XCOILS), so probes such as Q1's current through L1 read the same path in both views.
ngspice draws every instance's mismatch while it expands the subcircuits, the branch that ``.if``
then drops included (a deck of two agauss resistors, one of them in a false branch, shows it), so the fixed-seed samples of lna's mismatch rows are new draws since the
shared decks hold lna_hpf too (gain step over mismatch at tt 10.17 to 10.42 dB, was 9.97 to
10.42 dB; S11 high range -9.52 dB at worst, was -9.66 dB; ``make datasheet``). Every mismatch row
still holds.
A first try that let the configuration's include file define the deck's top subcircuit failed:
signoff resolves the cells that a bench needs from the deck's own text, found none, and ngspice
stopped on the unknown lna_core.

The blocker bench runs 60 ns twice at a 2 ps step (about 1.5 minutes a run at tt on the extracted
core, 3 minutes a corner). Its wanted tone rose by 0.79 dB at tt and 0.30 dB at slow_cold under a
-20 dBm blocker on lna. At -12 dBm lna loses 4.6 and 7.6 dB, and lna_hpf stays within 1 dB
(``signoff sim signoff/lna.toml blocker --corner tt,slow_cold --at blocker_dbm=-12`` and the
lna_hpf row). Q1's mean current still rises under the blocker, from 166 to 604 uA at slow_cold on
lna_hpf at -12 dBm, which the row does not limit.
