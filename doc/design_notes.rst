..
   ---------------------------------------------------------------------------
   design_notes.rst    design failures of ilmref, with cause and fix
   ---------------------------------------------------------------------------

===================
ilmref design notes
===================

Each failure met while designing ilmref is kept here with its cause and
its fix, or the reason it is still open. Figures are from the schematic
(``signoff sim`` of the named bench, or the scratch run named) unless a
note says otherwise.

1. Simulator and kit
====================

1.1 xhigh_po loses its temperature coefficient
----------------------------------------------

A one-resistor deck (w=1.41, l=215) read 317.63 kOhm at 0 C and
317.62 kOhm at 70 C. The kit's body card gives tc1 = -2.47e-3/K and
tc2 = 2.7e-6/K² at 2000 ohm per square, but ngspice turns the body into a
behavioural resistor and drops both. A plain ``dc temp`` sweep therefore
misses the extra rise of the PTAT current, which moves VEB2 and with it the
slope of Vref by roughly 0.6 mV over 0 to 70 C.

``alterparam`` of the sheet parameter reports it as not found, and a second
``.param`` definition before or after the kit's is ignored. The temperature
bench is therefore a command (``ilmref/tempbench.py``). It writes one deck a
temperature, with the kit's resistor parameter card copied into the run
folder and its xhigh_po sheet value scaled by the card's own tc1 and tc2.
At tt the fix moved the drift at 1.1 V from 1.77 to 1.95 mV and at 1.95 V
from 1.02 to 0.84 mV (first-cut cells).

The other benches run at the corner temperature with the sheet value of
25 C. The body resistance of the card is 0.5 % lower at 27 C, 6.3 % higher
at 0 C and 10.6 % lower at 70 C than simulated there. The currents move by
the same share. Vref depends on resistor ratios and moves only through
VEB2, by an estimated 0.2 mV at 0 C and 0.5 mV at 70 C (R1/R2 times VT
times the log of the current ratio), which was not simulated. The start-up
was checked by hand with the coefficient put back and restarts in 0.21 ms
at ss_cold and 0.22 ms at ff_hot.

1.2 xhigh_po is noiseless in .noise
-----------------------------------

The same one-resistor deck gave 1.5 nV/rtHz, which is the thermal noise of
the two 68 ohm head resistors alone, against 72 nV/rtHz for 317 kOhm. The
behavioural body makes no noise. The noise bench now injects an AC current
across each of R1, R2, R3 and Rs, takes the transfer impedance to vref, and
adds 4kT/R of each body through it. At tt the resistors add 22.3 uV to the
38.7 uV that ngspice reports, for 44.6 uV in all.

1.3 A transient starts from the DC value of its source
------------------------------------------------------

The first fixture gave the supply its DC value and a PWL ramp. ngspice
solves the first point of a transient at the DC value, so the "power-up"
began from a circuit already at 1.2 V. With the start-up kick removed the
op bench still reported 170.08 mV. The DC value is now 0 V during the
power-up and is set to the end of the ramp before the seeded analyses.

1.4 The DC solver finds the running state from dead seeds
---------------------------------------------------------

Even with the power-up dead (supply current 44 pA, vref 0.8 uV) and every
node seeded from it, the operating point converged to the running state
and the op bench printed 170.08 mV. The power-up's last sample is now
written to ``powerup.txt`` and every seeded bench refuses its figure
unless that sample lies in the running windows too. With C1 returned to
vdd every bench (op, line, noise, temp, generator, startup) prints no
figure at tt, with no ngspice error.

1.5 pfet bins and finger width
------------------------------

A single pfet_01v8 instance wider than about 1000 um has no model bin, so
M5a is two instances. L = 4 is the top of the 2 to 4 um bin, and
L = 4.1 falls in the next bin with 1.5 times the output conductance. The
gate voltage at a fixed current per square also falls with finger width
(reverse narrow-width effect of the card).

1.6 Slope factor of the generator
---------------------------------

The drop across Rs is 1.47·VT·ln K at 27 C (generator bench at tt,
113.75 mV at K = 20), not VT·ln K. M1 runs at 142 nA per square, in
moderate inversion, against 7.2 nA per square for M2, which adds to the
slope factor. Rs was sized from the measured drop.

2. Start-up
===========

2.1 Restart after a power-off
-----------------------------

With M7 as pfet_01v8 (w=4, l=1), a power-off of 10 ms left C1 at 0.34 V,
and at ss_cold and 1.1 V M7 restarted the generator only after 1.6 ms
(error 100 % at 1 ms). M7 is now pfet_01v8_lvt (w=1, l=8), which gives
0.85 uA per square at a VSG of 0.76 V at ss_cold, against 1.1 nA for the
regular pfet. The restart takes 0.17 to 0.49 ms at every corner. L = 8
keeps its off leakage into ngate at 70 pA at ff_hot.

2.2 Supply dips
---------------

A dip from 1.2 V to any level between 0 and 1.0 V for 200 us did not leave
the reference dead at tt. While the supply is down pgate follows it, M6
conducts in reverse and drains C1 to about 0.15 V above the dip level, and
ngate keeps about 0.5 V. The dip bench keeps the case as a row at every
corner for dips to 0.1, 0.3, 0.5 and 0.7 V.

2.3 Charger after the mirror resize
-----------------------------------

With the pfets at a third of their first current per square, the
one-square M6 (w=10, l=10) charged C1 too slowly and M7 kept pulling ngate
past the start-up. The start-up row missed at every corner (tt 18 %,
ss_cold 31 %, ff_hot 4.7 %) and the dip row at 2.1 %. M6 is now w=35, l=10,
and the worst start-up error is 0.043 % (ff_hot, 1.95 V, 10 us ramp).

3. Generator, mirror and core
=============================

3.1 Drift at the supply floor
-----------------------------

At 1.1 V and 0 C the pfet diode M4 of the first cut needed 0.89 V at every
process corner, so M2 kept only 105 to 110 mV of drain voltage. The
thick-oxide M2 at 7 nA per square is 7.7 % short of its full current at
0.1 V and 2.8 % at 0.2 V, and the generator current follows that shortfall
divided by ln K. The first cut missed the drift row at 1.1 V at tt
(1.95 mV), ss_cold (1.58 mV) and ff_hot (2.49 mV).

The fix lowers the current per square of every pfet on pgate. I is halved
to 180 nA and the pfets are W/L = 200 (M4, M5b) and 250 (M3, each half of
M5a), so they run at 0.91 nA per square at tt with a gate voltage of
0.753 V. M2 now keeps 175 mV at ss_cold. M3 is 1.25 times M4, so K acts as
25 and the tail of M2 reaches the current through 1/ln 25. A small M1
(8 x 8 um, near moderate inversion) and S/I_a of 0.41 at ss_cold reduce
the bow of Vref over temperature from 0.9 to 0.45 mV at tt. Vref at tt is
centred at 169.72 mV to keep margin at the sf crossing.

The supply current is therefore 1.04 uA at tt, about half the 2 uA that
the plan budgeted, and well inside the 4 uA row. The output noise rose
from 44.6 to 66.7 uV with the longer resistors.

3.2 Line regulation
-------------------

The generator current of the first cut rose 2.7 % from 1.1 to 1.95 V at
ss and 0 C, mostly through the saturation tail of M2. The mirror added
1.2 % (I_a) and 0.8 % (I_b) through the drain voltages of M5a and M5b
against the M4 diode. The first cut missed the line row at tt
(3.15 mV/V) and ss_cold (4.42 mV/V). With the headroom of 3.1 the line is
2.41 mV/V at tt and 2.94 mV/V at sf, the worst corner. Swapping in ideal
copies of the M4 current at ss and 0 C split the remaining Vref change into
0.66 mV from M5b, 0.38 mV from M3, 0.26 mV from M5a and 1.19 mV from M2 and
the rest.

The pfet length stays at L = 4, the top of the 2 to 4 um bin. Every length
from 4.1 to 20 um falls in bins with 1.5 to 10 times the output
conductance. K from 10 to 40 left the supply sensitivity of the generator
about flat.

3.3 Narrow pfet fingers
-----------------------

Fingers of 0.5 um lowered the pfet gate voltage by about 100 mV and met
every row. The gain came from ngspice choosing the model bin by the total
width, so the wide-device bin was extrapolated to narrow fingers. Simulated
finger by finger in their own bin, as an extraction would see them, the
same devices have 2.4 times the output conductance and miss line by 4.1 to
4.5 mV/V. Fingers are held at 4 um, where both views agree.

3.4 Emitter current when cold
-----------------------------

S/I_a at 0 C was 0.23 at tt, ss and ff in the first cut, below the 0.3
rule, because VEB2/R2 took 77 % of I_a when cold. R2 is now 1800 um long
and S/I_a is 0.41 at ss_cold.

3.5 Drift at the sf beta crossing
---------------------------------

At sf the effective beta of pnp_05v5 is about half of tt. The drift there
is 2.63 mV at 1.1 V and 1.90 mV at 1.95 V (first cut 6.05 and 2.85 mV),
against 1.5 mV, and the row stays open. The tilt comes from the PNP alone:
tt with the PNP beta set to its sf value tilts Vref by +2.00 mV over 0 to
70 C, and sf with the PNP reset to typical tilts it by +0.07 mV. The base-
current terms R1·(I_B1 + I_B2) + R3·I_B1 are about
(R1/R2)·VEB2·s/((1 - s)·beta) with s = S/I_a. They rise from 6.76 to
8.17 mV over 0 to 70 C at tt and from 11.5 to 15.0 mV at sf. R1/R2 is
fixed by the slope at tt, and I_b does not suppress these terms, only the
split between Q1 and Q2.

The attempts are recorded in the table below. The tilt is the change of
Vref over 0 to 70 C at sf minus that at tt, at 1.2 V.

.. list-table:: Attempts on the drift at sf
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - S1
     - R2 of 850, 900, 950 and 1100 um (s at tt 0.47 to 0.58)
     - tilt +2.36, +2.14, +2.06 and +1.86 mV. Vref at sf rises to 7.5 mV
       above tt, and I_b/I_B1 falls to 9.5 at ff_hot.
   * - S2
     - I_a of 2.0·I and 1.6·I with R2 scaled to hold s
     - Vref cannot be centred (R3 goes to zero).
   * - S3
     - I_b of 1.25·I
     - Vref cannot be centred (R3 goes to zero).
   * - S4
     - an offset of the slope at tt
     - the corner tilts are tt 0, ss -0.70, ff +0.72, sf +2.14 and fs
       -0.76 mV, so any offset that helps sf breaks ss and fs.

Sizing of the generator, mirror and core cannot reach the row at sf. A
change of the core is needed, such as cancelling the base currents or
taking a larger share of the PTAT voltage from VT·ln N. The spread at sf
passes with little margin (177.45 mV against 177.61 mV), and I_b/I_B1 is
6.5 there, below the rule of 10.
