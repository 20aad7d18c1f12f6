Design notes
============

Each design failure met so far, with its cause and the fix. Figures are from the schematic at the
typical corner unless a note names another corner. "First-cut deck" means a throwaway ngspice deck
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

Open: the input mirror's mismatch
---------------------------------

The kit's mismatch model gives every npn13G2 instance a 10 % sigma of area, whatever its Nx. Q1
(Nx = 8) against the single reference HBT (Nx = 1) then has a current ratio with about 14 % sigma. In
the 10 fixed-seed samples of ``signoff sim signoff/lna.toml ac --corner tt`` the high-range gain runs
from 15.8 to 21.0 dB and the high-range S11 from -19.2 to -8.2 dB, while the gain step stays within
9.7 to 10.7 dB. Only the step is a mismatch row, and it is met. Building Q1 and the reference from
several unit instances each is the likely fix, for the corners and mismatch stage. It stands in
``signoff/pending`` until then.
