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
25 C. With the card's coefficient the body at ss_cold (0 C, high R) is
6.7 % above that value and at ff_hot (70 C, low R) 9.9 % below it. The op, line and startup runs of the
committed cells at ss_cold and ff_hot were repeated once with the card's
coefficient restored (a copy of each run folder with the scaled parameter
card, run with the sign-off start-up file). The table below gives the
result.

.. list-table:: Figures with the resistor coefficient restored
   :header-rows: 1

   * - Figure
     - Corner
     - 25 C sheet
     - Restored
     - Move against a fifth of the margin
   * - Vref
     - ff_hot
     - 171.52 mV
     - 172.62 mV
     - 1.10 against 2.50 mV
   * - Vref
     - ss_cold
     - 168.79 mV
     - 168.52 mV
     - 0.27 against 2.76 mV
   * - line
     - ff_hot
     - 2.263 mV/V
     - 2.268 mV/V
     - 0.005 against 0.147 mV/V
   * - line
     - ss_cold
     - 2.791 mV/V
     - 2.748 mV/V
     - 0.042 against 0.042 mV/V
   * - startup, worst of eight runs
     - both
     - 0.043 %
     - 0.042 %
     - under 0.01 against 0.19 %

The line figure at ss_cold moved by a fifth of its margin, so the line
bench now runs through the temperature command at the corner temperature
and restores the coefficient in every run. The other benches keep the
25 C sheet value.

The kit's reference files define res_xhigh_po_1p41, the name that Magic
extracts, through a base model whose body is 3.9 % lower than
res_xhigh_po of the same size. The combined library that sign-off loads
defines it instead as res_xhigh_po with w = 1.41, so both names simulate
alike here. The schematic uses the extracted name.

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

M5a is two instances, because the first cells met no model for a single
pfet_01v8 instance wider than about 1000 um. The present M3 (w = 1250,
nf = 250) simulates, so that limit was not seen again. The gate voltage at
a fixed current per square falls with finger width (reverse narrow-width
effect of the card), and a device written with nf does not simulate like
the same fingers drawn apart (3.8).

1.6 Slope factor of the generator
---------------------------------

The drop across Rs is 1.51·VT·ln K at 27 C (generator bench at tt on the
present cells, schematic, 125.77 mV or 4.86 VT with K acting as 25), not
VT·ln K. The first cut measured 1.47·VT·ln 20. M1 runs near moderate
inversion, which adds to the slope factor. Rs was sized from the measured
drop.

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
4.5 mV/V. Fingers were then held at 4 um, where the two views were taken
to agree. The extracted netlist showed that they still differ at sf (3.8).

3.4 Emitter current when cold
-----------------------------

S/I_a at 0 C was 0.23 at tt, ss and ff in the first cut, below the 0.3
rule, because VEB2/R2 took 77 % of I_a when cold. R2 is now 1800 um long
and S/I_a is 0.41 at ss_cold.

3.5 Drift at the sf beta crossing
---------------------------------

At sf the effective beta of pnp_05v5 is about half of tt, and the drift
there is 2.93 mV at 1.1 V and 2.15 mV at 1.95 V against 1.5 mV. The row
stays open. The tilt comes from the PNP base currents. Equation (4) holds
the base-current term B = R1·(I_B1 + I_B2) + R3·I_B1. Its main part is
P - Q with P = R1·I_a/(beta + 1) and Q = (R1/R2)·VEB2/(beta + 1). R1·I_a
is PTAT while beta grows with temperature, so P falls by about 14 % over
0 to 70 C. VEB2 falls from 634 to 497 mV, so Q falls by about 47 %, and B
rises. In closed form the rise and the offset of B at a corner scale with
beta_tt/beta_corner.

The table below holds the closed form against the split bench (B and the
effective beta at 0, 27 and 70 C, 1.2 V) and the temperature and op
benches of the committed cells. The tilt and offset are taken against tt.

.. list-table:: Base-current term against the measured tilt and offset
   :header-rows: 1

   * - Corner
     - beta at 27 C
     - B at 27 C
     - Rise of B
     - Tilt, closed form
     - Tilt measured (1.1 V, 1.95 V)
     - Offset, closed form
     - Offset measured
   * - tt
     - 11.28
     - 5.84 mV
     - 1.82 mV
     - 0
     - 0, 0
     - 0
     - 0
   * - ss_cold
     - 12.69
     - 5.23 mV
     - 1.46 mV
     - -0.20 mV
     - -0.69, -0.71 mV
     - -0.65 mV
     - -1.30 mV
   * - ff_hot
     - 10.05
     - 6.53 mV
     - 2.22 mV
     - +0.22 mV
     - +0.85, +0.86 mV
     - +0.71 mV
     - +1.40 mV
   * - sf
     - 5.89
     - 10.20 mV
     - 4.00 mV
     - +1.67 mV
     - +2.56, +2.19 mV
     - +5.34 mV
     - +3.20 mV
   * - fs
     - 16.79
     - 4.12 mV
     - 1.03 mV
     - -0.60 mV
     - -0.92, -0.76 mV
     - -1.92 mV
     - -0.80 mV

At the beta crossings the simulated rise of B (4.00 - 1.82 = 2.18 mV at sf)
matches the measured tilt at 1.95 V, and the closed form falls 0.5 mV
short of it, because beta does not grow by the same factor at every
corner. At ss_cold and ff_hot the tilt holds a further 0.5 mV from the
MOS and resistor corners. The offsets at sf and fs are smaller than B
alone, because the generator current moves the other way there. The
closed form therefore explains the sign and most of the size of the
drift at sf, and it shows that no sizing that keeps B near 6 mV at tt can
bring the tilt at sf under 1.5 mV.

The attempts are recorded in the table below. The tilt is the change of
Vref over 0 to 70 C at sf minus that at tt, at 1.2 V for S1 to S4.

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
   * - S5
     - a sink of the whole base current S/(beta + 1) out of nb
     - not simulated. The sink needs a copy of S, which flows only in
       the PNP emitters. A replica PNP fed from a fraction of I_a gives
       I_a/beta, which removes P alone and leaves -Q, so the tilt grows.
       A replica fed from VEB2/R2 doubles Q. Either replica stacks the
       VGS of an nfet mirror at a fraction of a nA on a VEB, which leaves
       0.10 to 0.18 V for its feed at 1.1 V, ss and 0 C. No circuit that
       meets both conditions was found on paper, so none went to review
       or simulation.

Sizing of the generator, mirror and core cannot reach the row at sf. The
row stays pending with its best figure. The present sizing (3.7) costs
0.30 mV of drift at sf at 1.1 V against the first resized cells (2.63 mV)
and wins 1.65 mV of spread margin there.

3.6 Resistor units
------------------

The layout draws R1 and R2 from one straight unit, so R2/R1 must be a
ratio of whole numbers. With R1 four units and R2 28 (7:1, unit 64.7 um)
and Rs seven units, Vref read 170.71 mV at tt but its slope was +0.59 mV
over 0 to 70 C at 1.1 V, and its zero-slope value was near 168.2 mV,
below the typical window. The value at which the slope vanishes scales
with R1/R2, because the PTAT part must match the CTAT fraction. The next
ratio, 27:4, moves that value by 3.7 % (about +6 mV), which a smaller I_a
brings back, because a smaller P raises the rise of B. The scratch runs
below were made on the schematic with the whole configuration at every
corner (signoff run, spec only).

.. list-table:: Sizing runs for the resistor units
   :header-rows: 1

   * - R2:R1
     - M1
     - I_a/I
     - Rs unit
     - Vref at tt
     - Tilt at tt, 1.1 V
     - Spread at sf, mean + 3 sigma
   * - 28:4
     - 8 x 8
     - 2.5
     - 64.7 um
     - 170.71 mV
     - +0.59 mV
     - 178.43 mV
   * - 28:4
     - 8 x 8
     - 2.3
     - 64.7 um
     - 169.0 mV
     - +0.91 mV
     - 175.78 mV
   * - 28:4
     - 16 x 16
     - 2.5
     - 64.7 um
     - 171.2 mV
     - +0.77 mV
     - 180.50 mV
   * - 27:4
     - 8 x 8
     - 2.25
     - 64.7 um
     - 171.3 mV
     - +0.57 mV
     - 177.89 mV
   * - 27:4
     - 2 x 2 of 8 x 8
     - 2.18
     - 66.4 um
     - 170.05 mV
     - +0.37 mV
     - 175.80 mV

The last row is the committed sizing. A single 16 x 16 um M1 lowered the
3-sigma spread but fell in another model bin, whose sf corner raised the
generator current by 2.3 % and Vref at sf by 2 mV.

3.7 Spread margin at sf
-----------------------

The spread row at sf read 177.45 mV against 177.61 mV with the first
resized cells, a margin smaller than the sampling error of 30 draws. M1
carried about 0.47 mV of the 0.78 mV sigma at tt, because its offset
moves Vref by 0.7 mV per mV. M1 is now two parallel stacks of two
8 x 8 um fingers, which keeps W/L = 1 and the L = 8 bin at four times the
area. With the smaller I_a the offset of Vref at sf against tt fell from
5.0 to 3.2 mV. The row now reads 175.80 mV (mean 173.43 mV, 3 sigma
2.37 mV), 1.81 mV inside the limit, at a cost of 0.30 mV of drift at sf.

3.8 Fingers drawn apart
-----------------------

The first extracted run (``signoff run signoff/ilmref.toml`` on the drawn
cell with 4 x 4 um pfet fingers) missed the line row at sf with
3.19 mV/V, where the schematic gave 2.97 mV/V, and Vref at sf read
174.29 mV against 173.27 mV. Every other row kept its figure within
0.1 mV. The schematic was then rewritten in a scratch copy with every
finger as its own instance, and it reproduced the extracted figures
exactly. The devices written with nf (pfets and M2) are therefore not
equal to their drawn fingers at sf, and only the extracted netlist
counts. M2 drawn apart alone moved Vref at sf by +1.04 mV.

The fix was found on the finger-by-finger schematic at sf. A smaller K
(10) raised the line to 3.44 mV/V and a larger one (40) left it at
3.12 mV/V. Longer fingers at the same width lost headroom at M2
(L = 6: 3.15, L = 8: 3.34 mV/V). The finger width at L = 4 gave 3.59, 3.19,
3.04, 2.92, 3.00, 3.07 and 3.16 mV/V at 3, 4, 4.5, 5, 5.5, 6 and 7 um.
Most of the line is the first 0.1 V above the floor, where M2 runs with
180 mV of drain voltage, and the rest is the output conductance of the
mirror (ideal copies of M5a alone removed 0.3 mV of the 2.7 mV). The
fingers are now 5 x 4 um, which grows the pfet array from 131 to 158 um
in height. The line at sf is 2.92 mV/V on the finger-by-finger schematic,
a margin of 0.08 mV/V, and every other row holds.

4. Crossings
============

The op, line and startup benches were run once outside CI at the
crossings that the ranges allow, on the extracted netlist of the drawn
cell with 5 x 4 um pfet fingers (``signoff sim`` in a scratch copy with
the crossings added as corners, no mismatch). The table below gives the
figures. A first pass on the schematic with 4 x 4 um fingers gave the
same picture (line 3.72 mV/V at the first crossing).

.. list-table:: Crossing runs, extracted
   :header-rows: 1

   * - Crossing
     - Vref
     - VDS of M2 at the corner supply
     - line
     - startup, worst of four
   * - sf, 0 C, 1.1 V, low R and C
     - 172.29 mV
     - 133 mV
     - 3.65 mV/V (missed)
     - 0.124 %
   * - ff, 70 C, 1.1 V
     - 169.37 mV
     - 304 mV
     - 2.21 mV/V
     - 0.116 %
   * - fs, 0 C, 1.95 V
     - 170.19 mV
     - 1065 mV
     - 2.38 mV/V
     - 0.118 %
   * - ss, 70 C, 1.95 V
     - 169.10 mV
     - 1131 mV
     - 2.15 mV/V
     - 0.120 %
   * - tt, MIM high, poly low
     - 170.50 mV
     - 315 mV
     - 2.45 mV/V
     - 0.111 %
   * - tt, MIM low, poly high
     - 169.86 mV
     - 331 mV
     - 2.38 mV/V
     - 0.128 %

The line misses at sf from 0 to about 20 C, with typical as well as low
R and C. The cold sf pfets need more VSG on M4, which leaves M2 short of
saturation at 1.1 V. Low resistors raise the generator current, which
takes more of that headroom: at 0 C M2 keeps only 133 mV of drain
voltage. The line bench runs sf at 27 C alone and the crossing above used
low R and C, so neither runs sf with typical R below 27 C. The case stays in
``signoff/pending`` as a missed crossing. Mending it needs more headroom
at the floor (a lower current per square in the pfets on pgate or a
smaller drop across Rs), which moves every other row and was not
attempted. A smaller K was tried for the line at sf (3.8) and made it
worse.

4.1 Line at the sf crossing
---------------------------

Three attempts were made on the miss at sf, 0 C, 1.1 V with low R and C,
in a scratch copy with the crossing added as a corner (``signoff sim ...
line`` and ``op``, no mismatch). The nf form of the schematic reads this
line 0.24 mV/V low at the baseline and up to 0.72 mV/V low in the
attempts, so the cells were rewritten with every pfet and M2 finger
drawn apart. That view gives 3.651 mV/V at the crossing, as the extracted
netlist does (3.65 mV/V). The table below gives the figures of that view,
with the nf view in parentheses.

.. list-table:: Line at the sf crossing, schematic with fingers apart
   :header-rows: 1

   * - Attempt
     - Change
     - Line at the crossing
     - Line at tt
     - Vref at tt
     - VDS of M2 at the crossing
   * - baseline
     - as drawn
     - 3.651 (3.415) mV/V
     - 2.403 mV/V
     - 170.07 mV
     - 133 mV
   * - 1
     - M3, M4, M5a, M5b and M6 as pfet_01v8_lvt, same sizes
     - (18.79) mV/V
     - (16.74) mV/V
     - (180.46) mV
     - 563 mV
   * - 2
     - every pfet on pgate twice as wide (half the current per square)
     - 3.298 (2.940) mV/V
     - 2.421 mV/V
     - 170.18 mV
     - 163 mV
   * - 3
     - M2 of 40 fingers of 8 x 16 um (K stays 20)
     - 3.427 (3.181) mV/V
     - 2.284 mV/V
     - 169.11 mV
     - 136 mV
   * - 2 and 3
     - both
     - 3.120 (2.747) mV/V
     - 2.217 mV/V
     - 169.21 mV
     - 167 mV
   * - best
     - 2 and 3, every resistor twice as long, M6 140 um wide, R3 of
       88 um to centre Vref
     - 3.220 (2.503) mV/V
     - 2.556 mV/V
     - 170.28 mV
     - 198 mV

The lvt mirror gains 400 mV of headroom at M2, but its pfets sit at a VSG
of 0.2 to 0.4 V, where their drain-induced barrier lowering swamps the
gain (the op bench refuses those runs, because vdd - pgate is 222 mV).
Headroom removes the step of Vref between 1.1 and 1.2 V (1.15 mV at the
baseline, 0.62 mV with the doubled resistors), but above 1.2 V Vref still
rises about 2.7 mV/V through the output conductance of M5b, M3 and M5a,
which takes 2.25 mV of the 2.55 mV that the row allows over 0.85 V. The
best attempt misses by 0.22 mV/V, doubles the pfet array, halves the
supply current, and reads 2.94 mV/V at sf and 27 C against 2.92 mV/V as
drawn. The crossing therefore stays listed in ``signoff/pending`` with
its best figure. Any further line work must use a schematic with the
fingers drawn apart.

5. Layout
=========

5.1 Floorplan and checks
------------------------

``layout/ilmref.py`` draws the whole reference with gdstk. The pfet array
(M3, M4, M5a, M5b) takes the left, 27 rows of 21 drain-sharing pairs of
5 x 4 um fingers in one n-well, point-symmetric about its centre with M3
at the centre slot, and with dummy fingers at every row end and 24 spare
dummy pairs. The core sits at the top right, with the 3 x 3 PNP array
(Q2 at the centre, the kit's fixed layout at a pitch of 6.44 um with
shared collector rings, in a p-tap guard ring) beside one row of
resistor units (R3, a dummy, the 31 units of R1 and R2 with R1 at
positions 3, 11, 19 and 27, a dummy, the seven Rs units and a dummy). The
generator pair and the start-up sit at the bottom right, with M1 as two
series stacks at the centre of the middle row of M2, and C1 in the corner
farthest from the PNPs. Seven met3 straps run in a channel between the
groups. The table below gives the figures of ``signoff run
signoff/ilmref_drawn.toml``.

.. list-table:: Drawn cell
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 309.8 x 158.4 um (0.049 mm²)
   * - pfet array
     - 199.7 x 158.4 um
   * - extracted devices
     - 1272 (1189 pfet_01v8 with the dummies, 30 nfet_g5v0d10v5, 42
       resistor units, 9 PNP units, 1 MIM, 1 pfet_01v8_lvt)
   * - wiring capacitance
     - 8.29 pF, most of it between the full-width met2 tracks of the
       pfet array (vdd, pgate, ngate, ia, vref)
   * - DRC (KLayout and Magic), LVS
     - clean, 61 schematic devices matched

The plan's area goal of 0.03 mm² is missed, because the gate area of the
pfets alone is 0.023 mm² at 5 x 4 um fingers.

5.2 Extracted netlist
---------------------

The extracted rows moved against the schematic as follows. Vref at tt is
170.07 mV on both. At sf the extracted Vref is 1 mV higher, and with
4 x 4 um fingers the line at sf missed (3.8). The start-up error grew
from 0.05 to 0.13 %, because the wiring adds capacitance on pgate and
ngate. The whole sign-off run of ``signoff/ilmref.toml`` took 22 min 46 s
on 8 cores (spec check 1057 s, faults 308 s), against about 1.5 min on
the schematic.

With C1 returned to vdd (the planted start-up fault) the reference is
kicked by leakage and the wiring capacitance to vdd alone. Of the 20
startup runs, 2 (ss_cold, 1.1 V) never started, 17 started late and read
errors of 99.5 to 99.9 %, and one (ff_hot, 1.95 V, 1 ms ramp) started in
time and read 0.11 %. The wiring can therefore start the generator at a
fast and hot corner, but the start-up circuit is needed everywhere else.

6. Model
========

6.1 Model against the transistors
---------------------------------

The model (``ilmref/model.py``) solves equations (1), (2), (4) and (5) of
the core with parameters from block runs at each of 16 temperatures
(``ilmref/modelbench.py``): a table of one pnp_05v5 unit against VEB, the
generator and mirror with their outputs held (I from the drop across Rs,
I_a/I against V(ia), I_b/I), and the resistor chains from two reference
resistors. The ``model`` bench also runs the top cell at the same
temperatures and prints the worst difference. The table below gives that
difference at every corner (``signoff sim signoff/ilmref.toml model
--corner tt,ss_cold,ff_hot,sf,fs``, model against the extracted Vref).

=======  ===========  ================  =====================  ==============
Corner   Worst error  At                Vref at 27 C, model    drift, model
                                        and extracted          and extracted
=======  ===========  ================  =====================  ==============
tt       -0.04 mV     70 C              170.09 / 170.11 mV     0.53 / 0.54 mV
ss_cold  +0.43 mV     0 C               168.95 / 168.55 mV     0.75 / 0.72 mV
ff_hot   -0.57 mV     0 C               172.44 / 172.99 mV     0.93 / 0.90 mV
sf       -1.07 mV     0 C               173.32 / 174.35 mV     2.36 / 2.31 mV
fs       +0.91 mV     0 C               169.34 / 168.47 mV     0.87 / 0.83 mV
=======  ===========  ================  =====================  ==============

The model row is judged at tt alone, where it holds with 0.46 mV of
margin. Away from tt the error is an offset, while the drift agrees within
0.05 mV. The model takes its mirror and generator from the schematics,
whose pfets are written with nf, and those simulate Vref about 1 mV lower
at sf than the fingers drawn apart (3.8) and higher at fs. Against the
schematic top the model agrees within 0.010 mV at sf and 0.014 mV at fs
(``signoff sim signoff/ilmref.toml model --corner sf,fs --schematic``),
so the offsets are those of the nf form and not of the equations.

The first schematic run at sf and fs stopped with 16 Q1 units counted,
because the schematic netlist holds each block twice, once as a listed cell
and once below the top. The bench now takes one copy of a block and fails
when the copies differ.

signoff holds a figure far below its limit to be one that lacks its
unit's prefix, and the schematic runs at sf and fs were refused so
(0.010 mV against 0.5 mV). The model bench therefore lists error_mv in
its as_printed key.

6.2 Output pole and noise
-------------------------

The first model of the output pole took its capacitance from the load
alone (186.7 kHz at tt), because the capacitance read from the block runs
was zero. ngspice writes a vector of an AC plot as two columns of one name
(real and imaginary), and the reader took the second. The decks now take
the real part, and the reader fails on a repeated column whose values
differ. With the Q1 bases (28 fF a unit) and the M5b drain (0.39 pF), the
pole is 142.6 kHz and the model's noise at tt 59.9 uV, against 59.7 uV
from the noise bench on the schematic and 57.5 uV extracted. The extracted
wiring on vref lowers the pole to 99 kHz (psrr bench, 105 kHz before the
trim was drawn), which the model
does not see.

6.3 M5b slip
------------

The planted circuit fault gives M5b 220 fingers instead of 200, in the
cell and the layout script alike, so LVS still matches. Vref rises to
177.93 mV extracted and to 177.95 mV in the model
(``signoff sim signoff/ilmref.toml op`` and ``model_blocks`` on the
patched copy), so vref_typical and model_vref both fail.

7. Sign-off cost
================

7.1 Power-up of the fixture
---------------------------

Every bench that starts from ``benches/fixture.inc`` spent most of its
CPU time in a 3 ms power-up at a 5 us step. The power-up was recorded at
a 20 us step under KLU at every corner (tt, ss_cold, ff_hot, sf, fs),
both supply ends and both ends of the temperature range, on the extracted
netlist, and each waveform was compared with the operating point that its
seeds give. The table below gives the latest time at which Vref leaves
each band around that point.

.. list-table:: Power-up settling, 20 runs, extracted
   :header-rows: 1

   * - Band
     - Worst time after the supply starts
     - Where
   * - 1 %
     - 0.77 ms
     - ss_cold corner, 0 C, 1.95 V
   * - 0.1 %
     - 1.21 ms
     - fs corner, 70 C, 1.95 V
   * - 0.01 %
     - 2.33 ms
     - fs corner, 70 C, 1.95 V

The fixture now runs 1.5 ms at a 20 us step under KLU and sets the sparse
solver again for every later analysis. The seeded operating points at the
five corners lie within 0.014 uV of those seeded by the 3 ms power-up, and
the op run fell from about 17 s to 7 s of CPU time.

7.2 Temperature points in one session
-------------------------------------

The temperature bench and the model's top points now run every point of
a corner and supply end in one ngspice session. The session powers up at
the corner temperature, and each point then sets the xhigh_po sheet scale
with ``alterparam``, resets, and sets the temperature option. The first
version kept the default reltol of 1e-3, and its points converged from
seeds up to 27 C away stopped up to 0.1 mV short of the solution (drift
at tt and 1.1 V read 0.650 mV against 0.719 mV). A run at reltol 1e-7
showed that the temperature option and a ``.temp`` line give the same
point, so the error was the DC tolerance alone. The points now run at
reltol 1e-5, and every point at tt and sf, both supply ends, lies within
1 uV of the sessions of one point each. A session costs about 33 s of CPU
time against about 255 s for fifteen. The model bench takes its blocks
and the PNP unit the same way, one session each, and fell from 111 s to
39 s with the same figures.

7.3 KLU and the noise analysis
------------------------------

ngspice 45 stops a .noise analysis under KLU with an error, and the
option reaches every analysis of a session until a reset. The noise
measurement therefore reads the solver line that ngspice prints for each
analysis, and fails unless every analysis after the power-up reset names
the sparse solver.

7.4 Start-up and dip transients
-------------------------------

The start-up and dip benches ran 37 and 23.5 ms of transient at a 10 us
step with trapezoidal integration, 40 to 65 s of CPU time a run. At a
larger step the trapezoidal rule rings on this netlist (0.79 % at 50 us,
ff_hot, 10 us ramp to 1.95 V). The search for a cheaper step showed a
fault in the measurement. The final value of a phase was the last sample
within 1 mV of the plateau, which lies on the fall of the supply, and the
falling supply pulls vref by about 0.1 mV through the 285 fF of wiring
between vdd and vref. The figure then followed where that sample landed
(0.116 % at 10 us, 0.068 % at 5 us and 0.088 % at 2 us in one case) while
Vref stood flat at 171.911 mV from 1 ms to the fall. A phase now ends at
the first sample that leaves the plateau by more than 1 uV. With that
change, trapezoidal runs at 2 to 10 us and Gear runs at 10 to 50 us give
the same case within 0.0001 %.

The benches now run under KLU with Gear integration at a 50 us step. Over
the 20 start-up and 20 dip cases they agree with the trapezoidal 10 us
runs within 0.04 percentage points, read higher where the two differ most,
and cost 10 to 16 s of CPU time a run. The worst start-up figure is
0.064 % (sf, 1 ms ramp to 1.95 V) in place of 0.13 %. The dip row reads
the phase after the dip, which ends with the run and never saw the fault,
and its worst figure moved from 0.007 % to 0.015 % (ss_cold, dip to
0.1 V) with the integration.

8. Trim
=======

8.1 Cell and layout
-------------------

The trim (``cells/ilmref_trim.spice``) switches segments of the M5b
current into vref, so the fingers into vref are 200 + 2·code. M5b keeps
168 fingers, the sign segment is 16 of its former pairs in the array, and
the segments of 16, 8, 4 and 2 fingers sit in a trim group of their own
with the five nfet_01v8 switches and the inverter on trim4. Placing the
sign segment as a device of its own made the spreading rule of the array
place every device again, so M3, M4 and M5a moved with it. Vref at tt and
code 0 moved from 170.07 to 170.073 mV (extracted), and the cell grew to
312.7 x 158.4 um for the bus of nsign and one more strap track. The sizes
of the switches come from the nfet_01v8 table (``make tables``): an off
switch leaks about 10 fA into vref at ff_hot, and an on switch drops
about 1 mV at the 23 to 40 nA of the sign segment.

8.2 Command benches lost the trim pins
--------------------------------------

``benches/fixture.inc`` includes the pin drivers through $ROOT, which
signoff sets for its decks but not for command benches. The temperature,
line and model benches then stopped with "Cannot read environmental
variable ROOT". The ngspice runner of the command benches
(``tempbench.run_ngspice``) now sets it.

8.3 Model without the sign segment
----------------------------------

The model's block deck held the mirror alone, so its I_b counted the 168
fixed fingers and missed the 32 of the sign segment, and the model read
157.5 mV against 170.1 mV at tt. The block deck now holds ilmref_trim as
well, and the same session takes the current of each segment with its
pin switched by ``alter`` (31.99, 15.99, 8.00, 4.00 and 2.00 fingers
against 167.92 fixed, schematic, tt).

The model bench at first refused a segment that carried no current. The
planted M5b slip draws the trim3 segment onto vref past its switch, so
switching trim3 adds nothing, and the bench gave no figure at all, which
the faults check counts as a crash and not a catch. A dead segment is a
result that the model's steps show, so the bench now takes it as zero and
refuses only a segment below -0.01 % of I. With the slip the model's own
Vref at code 0 reads 176.38 mV, and model_vref fails as it must.

8.4 Code search
---------------

``benches/trim_search.inc`` runs the operating point at code 0, a code
estimated from a step of 0.786 mV, and then one code at a time towards
170 mV until the error changes sign, keeping the nearer of the last two.
Every point runs at a reltol of 1e-5, because the default reltol left
errors of up to 0.1 mV from seeds at another condition (7.2). The op
bench first ran its own point at code 0 and the search ran it again, which
cost about 2 s of the 12 s of an extracted run. The op bench now runs its
point at the same reltol and the search takes it over, with Vref equal to
1e-11 V. Over the 153 searches of the sign-off run the search took 2.7
operating points on average, code 0 included.

8.5 Code changed while running
------------------------------

A code change couples the swing of the trim pins and of the segment drains
into vref. When a segment is switched on its drain falls from vdd to vref
and gives its charge to the vref node, so Vref jumps by about 10 % of its
value for a few us before it settles (``benches/trim_change.sp``,
schematic, tt: 0 to +15, +15 to -16 and back to 0, settled within 1 % in
2.8, 9.8 and 2.7 us). The first measurement took the final value of a
phase on the next edge, where vref had already moved with the pins, and
read 177.74 mV for code +15 in place of 181.85 mV. A phase now ends 10 us
before the next change.

On the extracted netlist (``make trim_change``) the kicks are larger,
because the segment drains carry their wiring. At ff_hot the change from
-16 to 0, which turns on the sign segment with its track through 16 rows
of the pfet array, lifts Vref to twice its value for a moment. Every
change settles within 1 % in 47 us or less at tt, ss_cold and ff_hot
(datasheet, Section 8.4). The code is meant to be set at power-up, so the
kick was accepted and no row holds it.

8.6 Trimmed drift at sf
-----------------------

At the code that trims the cell at 27 C and 1.2 V, the drift falls at
every corner but tt, where the code is 0. At sf the code is -6 and the
drift falls from 2.84 to 1.87 mV at 1.1 V and from 2.05 to 1.21 mV at
1.95 V (sign-off run, extracted), against 1.95 and 1.1 mV expected from
the PTAT share alone. The row drift_trimmed therefore misses at sf and
1.1 V by 0.37 mV and stands in ``signoff/pending``. What is left is the
tilt of the base term (3.5), which the trim does not reach.

8.7 Start-up and dips at the ends of the code
---------------------------------------------

The start-up bench (power-up and restart after a 10 ms power-off, both
ramps and both supply ends) and the dip bench (200 us at 0.3 V) were run
once at codes -16 and +15 at ss_cold and ff_hot (``signoff sim ...
startup`` and ``dip`` with ``--at trim_code=-16,15``, extracted). The
worst start-up error was 0.039 % (ss_cold, code +15, 1.95 V) and the worst
error after the dip 0.0034 % (ss_cold, code +15), against 1 %.

8.8 Sign-off cost with the trim
-------------------------------

The first clean-clone ``.ci/run`` with the trim rows took 64.1 CPU-minutes
(12 min 0 s on 8 cores), over the 60 CPU-minutes that the trim may use.
The op bench had grown from about 7 to 10 s of CPU time a run with the
search, and the trim bench took 56 s a corner, most of it in operating
points on the default sparse solver. Under KLU the same points of the
trim bench at tt took 13.7 s in all and agreed within 21 nV, and an op run
fell to 5.0 s with Vref equal within 7 nV and the supply current within
0.001 %. The op, trim, temperature and line sessions, and the top points
of the model, now set KLU again for their operating points after the
power-up. The sessions that run .noise or .ac (noise, psrr and the model's
blocks) keep the sparse solver, and the noise measurement still refuses a
run whose analyses after the power-up used another solver.

9. Output buffer
================

9.1 Sizing
----------

The buffer (``cells/ilmref_buffer.spice``) is a two-stage Miller amplifier
in unity gain. A pfet_01v8 pair with its wells on the tail drives an
nfet_g5v0d10v5 mirror, an nfet_01v8 common-source stage drives vref_buf,
and the tail and the output source are pfets on pgate, so the buffer's
currents are copies of I and stop with the generator. Rz (four
res_xhigh_po_0p35 units) and Cc (cap_mim_m3_1, 50 x 50 um) compensate it.
The sizes were read from the tables of ``make tables`` and checked with
design decks of the schematic that broke the loop at the feedback gate
(Tian's probe, as the stability bench now does). Those decks were scratch
runs and are not kept. The figures of this section come from them unless
a bench is named.

The table below gives the operating points at 27 C and 1.2 V (tt), 0 C
and 1.1 V (ss_cold) and 70 C and 1.95 V (ff_hot), from the sizing
summary of ``make tables``, with the pair's wells on vdd (9.5).

===========================  =========  =========  =========
Device                       tt         ss_cold    ff_hot
===========================  =========  =========  =========
tail current                 15.6 nA    12.2 nA    21.8 nA
output source current        246 nA     192 nA     341 nA
tail VSD                     0.30 V     0.17 V     0.99 V
pair VSG                     0.73 V     0.76 V     0.79 V
load VGS (pair drain)        0.41 V     0.48 V     0.32 V
===========================  =========  =========  =========

9.2 Thin-oxide mirror load
--------------------------

The first cut loaded the pair with nfet_01v8 at L = 8 um. In weak
inversion its Early voltage is about 8 V at 0.3 to 0.5 V of drain
(``build/tables/nfet_01v8_w8_l8.csv``, and a sweep at L = 4 and 20 um
gave the same), so the first-stage gain A1 would be near 180, against the
350 that buf_load needs at ss_cold (DR31). The load is now nfet_g5v0d10v5
at L = 8 um, whose Early voltage is 17 V at 0.3 V and 40 V at 0.5 V of
drain. Its drain sits at its own VGS (0.32 to 0.48 V), and A1 is 464 at
tt, 546 at ss_cold and 329 at ff_hot (design deck with vref_buf forced at
its operating value and the feedback gate moved by +-50 uV).

9.3 Output source at L = 4
--------------------------

The output source was first drawn as the plan's 1.25·I at L = 4 um, 1250 um
as fifty 25 um fingers. It carried 158 nA at tt and 123 nA at ss_cold, not
the 230 nA that 250 fingers of the mirror carry, because 25 um fingers run
about 30 % weaker per width than the mirror's 5 um fingers (1.5). Sourcing
100 nA at ss_cold left 23 nA in the output nfet, gm2 fell to 0.67 uS and
the phase margin at 20 pF to 32°. At L = 4 um the right current needs
1850 um, which would add 7400 um² of gate to pgate. The source is now
300/1, which carries 246 nA at tt, 192 nA at ss_cold, 341 nA at ff_hot
and about 220 nA at sf, and keeps at least 92 nA in the output nfet while
sourcing 100 nA. Its current tracks I less closely than an L = 4 copy
would, which the load range tolerates. With this source the phase margin
of the design decks was 56 to 72° over the five corners, CL of 2 and
20 pF and both load ends. The tail was kept at five 25 um fingers of
L = 4 um, which carry about I/12 for the same reason, and the lower GBW
(4 to 7 kHz) helps the margin.

9.4 Offset
----------

With the plan's 2000 um² devices (pair 500/4, load 250/8) 40 mismatch
draws at tt gave a sigma of 0.295 mV and a mean + 3 sigma of 0.95 mV. The
load adds about as much as the pair. Pair and load at about 3000 um² a
side (750/4, 375/8) gave a sigma of 0.245, 0.239 and 0.246 mV at tt,
ss_cold and ff_hot, but a systematic mean of +0.225 mV at ff_hot, where
the output nfet's VGS at its quiescent current sits about 75 mV above the
load's, so mean + 3 sigma read 0.96 mV. The output nfet was widened from
40 to 120 um, which lowers its VGS by about 35 mV, and the means became
-0.040, -0.082 and +0.069 mV with a worst mean +- 3 sigma of 0.83 mV (40
draws each, at each corner's own supply and temperature). The load was
then drawn as 400/8, so that each side has an even number of fingers for
the common centroid.

9.5 Pair wells on the tail
--------------------------

The pair was first drawn with its wells on ntail, so that its threshold
carried no body effect. On the schematic the buffer then broke the locked
start-up row: Vref was 1.21 % off 1 ms after a 10 us ramp to 1.1 V at tt
and 1.06 % off at ss_cold, and vref_buf 28 % and 64 % off (start-up
bench, schematic). Without the buffer the same runs read 0.0003 % and
0.045 %. The wells and the gate capacitance of the pair to them hang on
ntail, which only the tail's 16 nA charges at power-up. The gate holds
about 4.6 pF a side in weak inversion, 3.6 pF of it to the well
(schematic, tt, wells on vdd). In the 10 us run at tt ntail rose from 0.39 to
0.74 V between 0.2 and 0.5 ms, and the pair coupled that rise into vref
(which has 428 kOhm behind it) and into vref_buf. The wells now sit on
vdd. The worst start-up errors became 0.046 % on vref and 0.64 % on
vref_buf on the schematic, and 0.058 % and 0.50 % on the extracted
netlist (sign-off run). The body effect raises the pair's VSG to 0.76 V at
ss_cold and 1.1 V, which still leaves the tail 0.17 V.

The wells on vdd put the pair's gate capacitance between vdd and vref, so
the supply rejection of vref above 1 kHz is lower than before the buffer.
At tt it reads -31.4 dB at 1 kHz and -4.4 dB at 100 kHz, against -35.7 and
-13.2 dB without the buffer, and the pole of its output impedance moved
from 99 to 42 kHz (psrr bench, extracted). No run with the wells on ntail
and a faster charge of ntail was made, so the share of each cause in that
loss is not known.

9.6 Loop gain on the extracted netlist
--------------------------------------

ngspice has no stb analysis, and the feedback gate and vref_buf are one
net inside the drawn cell. The stability bench (``ilmref/stability.py``)
reads the netlist, finds the pfet_01v8 fingers whose gate is on vref_buf
(on the schematic, the ``inn`` pin of the buffer instance), moves those
gates onto a new port and puts a zero-volt probe between vref_buf and that
port. Tian's two injections then give the loop gain with both sides of
the break loaded as in the cell. A 1 mV step in the same probe source,
with the loop closed through it, gives the overshoot.

The first version ran every analysis on the sparse solver and took about
50 s of CPU time a session on the extracted netlist (two loads), 24 s of
it in the two step transients. The operating points and the steps now run
under KLU and the two .ac runs on the sparse solver, at a 2 us step in
place of 1 us. A session takes about 24 s, and the figures moved by less
than 0.05 % of the step (tt, 20 pF, extracted).

The planted Cc fault leaves Cc's top plate floating. A net held by
capacitors alone gives a singular DC matrix, so the bench sets a shunt of
1 TOhm from every node to ground. On the intact cell it moved the margin
by 0.04° and the overshoot by 0.02 % of the step (tt, 20 pF, extracted). With Cc open the loop's phase rises from 17° at
10 Hz towards +180° and crosses unity at 17 to 34 kHz, and the margin
first read 312°. The margin is now taken over a whole turn from -180°,
and the fault reads -42 to -51° at the five corners (extracted).

9.7 Quiescent current of the buffer
-----------------------------------

The rows read no device currents, so the op session defeats the buffer to
find the core's own current. Two bench resistors, 1e15 Ohm while the
other figures are taken, tie ntail and vref_buf to a copy of the supply.
Set to 0.1 mOhm, they leave the tail and the output source at a VSD of
about 2 uV, and vsup then carries the core's current alone. A few ohms
were not enough, because the defeated output nfet sinks milliamperes from
the copy of vdd through vref_buf, and the output source then kept about
45 % of its current. The buffer takes 261 nA at tt, 1.2 V and 27 C
(sign-off run, extracted).

9.8 Layout
----------

The buffer is a band of 90.6 um across the bottom of the cell, drawn by
``layout/ilmref_buffer.py``. The pair is four rows of ten drain-sharing
pairs of 18.75 um fingers in a checkerboard with dummies, the load two
checkerboard rows of eight pairs under HVI, and Cc sits over the load.
vref_buf leaves on met3 at the right edge, and ntail, n1 and ncc are
labelled for the benches. The cell grew from 312.7 x 158.4 to 314.1 x
250.5 um, the extracted devices from 1315 to 1473 and the wiring
capacitance from 9.08 to 11.67 pF. LVS matches 85 schematic devices (48
after merging) and the 9 ports.

The layout was drawn beside the benches, so the extracted op run was first
timed when the buffer was drawn, with the buffer's points already in the
op session. ngspice took 9.4 s of CPU time against 4.35 s without the
buffer. The extra time was in the operating points after the power-up,
which began with gmin stepping from unseeded buffer nets. The fixture now
seeds ntail, n1, ncc and vref_buf from the power-up, and an extracted op
session takes 5.8 s of user time (tt, one mismatch draw).

9.9 Sign-off cost with the buffer
---------------------------------

Clean-clone ``.ci/run`` runs with the buffer rows took 65.0, 69.1, 68.6,
78.3 and 81.9 CPU-minutes (the last 15 min 54 s on 8 cores), against 39.6
before the buffer and the 75 that the buffer and the enable may use
together. The last two exceed it with the same benches, every part slower
by about the same share, so the margin does not hold on every machine. The ngspice calls of the
release run, timed one by one, put the growth in four places. An op
session takes about 7.7 s of CPU time against 6.6 s, with its three
buffer points, the vref_buf search and the larger netlist. The line
sessions take 53 s each against 10 s, because 13 of the 35 points of the
supply sweep now need dynamic gmin stepping to converge with the
buffer's loop, and a tighter reltol or iteration limit did not remove it
(tt, extracted). The stability bench adds 4.0 minutes, and the cc_open
fault 4.3 minutes, because with Cc open the step transients oscillate and
take small steps. No row, corner, temperature point, draw or fault was
dropped.
