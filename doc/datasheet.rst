..
   ---------------------------------------------------------------------------
   datasheet.rst    ilmref, 170 mV op-amp-free reference in SKY130
   ---------------------------------------------------------------------------

================
ilmref datasheet
================

1. Description
==============

ilmref is a 170 mV voltage reference for SKY130 that needs no operational
amplifier in its core. It runs from 1.1 to 1.95 V over 0 to 70 C on
0.99 uA, or 1.25 uA with its output buffer (tt, 1.2 V, 27 C), and is
drawn as one hard cell of 314.1 x 250.5 um. It is a
sub-threshold fractional band-gap derived from the reference design "A
low-voltage band-gap reference circuit with second-order analyses"
(Sections 2 and 3), with the vertical NPN pair of that design replaced by
substrate PNPs (pnp_05v5) whose collectors sit on vss. A fraction of the
emitter-base voltage of Q2, set by R1/R2, is added to a PTAT voltage that
a weak-inversion current generator (Vittoz type, resistor Rs) drives
through R1 and R3. No block has a cascode or an amplifier. A 5-bit trim
(trim4 to trim0, two's complement) sets the number of M5b fingers that
feed vref, and with it the PTAT part of Vref (Section 8). A low-power
unity-gain buffer copies vref to a second pin, vref_buf, that can drive
resistive and capacitive loads, while vref stays a pin of its own for
gate loads (Section 9).

Every figure below comes from ngspice 45 with the sky130A models or from
the Python model of the circuit (``ilmref/model.py``), and is marked
model, schematic or extracted beside the run that made it. "The sign-off
run" is ``signoff run signoff/ilmref.toml`` of the committed sources, in
which every row runs on the netlist that Magic extracts from the drawn
cell. No silicon has been measured.

1.1 Block diagram
-----------------

The blocks and the nets between them are shown below.

::

    vdd ──┬──────────────────┬───────────────────────┬──────────────────────┐
          │ ilmref_startup   │ ilmref_bias           │ ilmref_mirror        │
          │  M6 charger      │  M3, M4 pfet 1.25:1   │  M5a ──► ia (2.18 I) │
          │  C1 1 pF MIM     │  M1, M2 nfet, 1:20    │  M5b ──► vref (I)    │
          │  M7 pull-up ─────┼─► ngate      pgate ───┼─► gates of M5a, M5b  │
          │                  │  Rs                   │  ilmref_trim ──► vref │
          │                  │                       │  (segments of M5b)   │
          │                  │                       │  ilmref_buffer       │
          │                  │                       │  vref ──► vref_buf   │
    vss ──┴──────────────────┴───────────────────────┴──────────────────────┘

    ia (I_a) ──┬── emitter Q1 (8 units), base ──────────── vref ◄── I_b (M5b)
               ├── emitter Q2 (1 unit), base ──┐            │
               │                               │            R3
               └── R2 (27 units) ──────────────┴──── nb ────┘
                                                     │
                                                     R1 (4 units) ── vss

The blocks hold the devices below (``cells/*.spice``).

==============  ==========================================================  =========================================
Block           Devices                                                     Function
==============  ==========================================================  =========================================
ilmref_startup  M6 pfet_01v8 35/10, C1 cap_mim_m3_1 22 x 22 um,              pulls ngate up while C1 is empty
                M7 pfet_01v8_lvt 1/8
ilmref_bias     M1 nfet_g5v0d10v5 two stacks of two 8/8, M2 160/8 (20),      PTAT current I, 184 nA at tt and 27 C
                M4 pfet_01v8 1000/4, M3 1250/4, Rs 7 units 1.41 x 66.4 um
ilmref_mirror   M5a two pfet_01v8 1090/4, M5b 840/4 (168 fingers)            I_a = 2.18 I into ia, the fixed part of I_b
ilmref_trim     pfet_01v8 segments of 32, 16, 8, 4 and 2 fingers of 5/4,     I_b = (200 + 2·code)/200 · I into vref
                five nfet_01v8 0.42/1 switches, one inverter
ilmref_core     Q1 8 and Q2 1 pnp_05v5_W3p40L3p40, R2 27 and R1 4 units     adds (R1/R2)·VEB2 to the PTAT drop
                1.41 x 64.7 um, R3 1.41 x 28.1 um
ilmref_buffer   pair pfet_01v8 750/4, load nfet_g5v0d10v5 400/8, output      copies vref to vref_buf, 261 nA at tt
                nfet_01v8 120/1, sources pfet_01v8 125/4 and 300/1 on
                pgate, Rz 4 units 0.35 x 50 um, Cc cap_mim_m3_1 50 x 50 um
==============  ==========================================================  =========================================

1.2 Pins
--------

The cell has nine pins, each a met3 shape on the cell edge drawn by
``layout/ilmref.py``.

========  =========  ======  ======================================================================
Pin       Direction  Edge    Description
========  =========  ======  ======================================================================
vdd       supply     bottom  1.1 to 1.95 V
vss       ground     bottom  ground, collectors of Q1 and Q2, PNP guard ring
vref      output     top     170 mV, high impedance, for gate loads only (Section 7)
vref_buf  output     right   170 mV buffered, 100 nA sunk to 100 nA sourced, 2 to 20 pF (Section 9)
trim4     input      right   sign bit of the trim code, static CMOS at vdd levels
trim3     input      right   trim code bit 3 (8 LSB)
trim2     input      right   trim code bit 2 (4 LSB)
trim1     input      right   trim code bit 1 (2 LSB)
trim0     input      right   trim code bit 0 (1 LSB)
========  =========  ======  ======================================================================

The trim pins are gates alone and draw no static current. They must be
tied or driven, and every pin at vss is code 0.

2. Electrical characteristics
=============================

The rows are judged at the three corners of the specification and at the
two beta crossings that the project adds.

=======  =======  ======  ===========  ==================
Corner   Process  Supply  Temperature  Resistors, MIM caps
=======  =======  ======  ===========  ==================
tt       tt       1.2 V   27 C         typical
ss_cold  ss       1.1 V   0 C          high
ff_hot   ff       1.95 V  70 C         low
sf       sf       1.2 V   27 C         typical
fs       fs       1.2 V   27 C         typical
=======  =======  ======  ===========  ==================

Every bench feeds vdd through 10 ohm, loads vref with a 2 pF
cap_mim_m3_1 and loads vref_buf with 20 pF, the largest load of the
buffer. The temperature bench sweeps 0 to 70 C in 5 C steps at 1.1
and 1.95 V, and the line bench sweeps 1.1 to 1.95 V, both with the
temperature coefficient of xhigh_po restored (ngspice drops it). The other
benches keep the 25 C sheet value (Section 12). Every bench drives the
trim pins through 1 kOhm, at code 0 unless a row says otherwise.

The table below gives every row with its worst figure over all corners,
from the sign-off run. The margin is the distance from the worst figure to
the nearer limit, negative where the row is missed. The spread figures are
the lowest mean minus 3 sigma and the highest mean plus 3 sigma of 30
mismatch samples at 27 C and 1.2 V.

===================  ===================  ===================  ==========================  ==========  =========  ================
Row                  Limit                Worst figure         Where                       Margin      Source     State
===================  ===================  ===================  ==========================  ==========  =========  ================
vref_typical         169.15 to 170.85 mV  170.07 mV            tt                          0.78 mV     extracted  met
vref_corners         155 to 185 mV        168.42 to 174.32 mV  sf                          10.68 mV    extracted  met
supply_current       at most 4 uA         1.25 uA              tt, 1.2 V, 27 C             2.75 uA     extracted  met
drift                at most 1.5 mV       1.25 mV              ff_hot, 1.1 V               0.25 mV     extracted  met except at sf
drift at sf          at most 1.5 mV       2.85 mV              sf, 1.1 V                   -1.35 mV    extracted  missed, pending
line                 at most 3 mV/V       2.92 mV/V            sf                          0.08 mV/V   extracted  met
startup              at most 1 %          0.058 %              sf, 1.95 V, 1 ms ramp       0.94 %      extracted  met
spread               162.31 to 177.61 mV  166.88 to 173.35 mV  ff_hot                      4.26 mV     extracted  met
spread_crossing      162.31 to 177.61 mV  166.33 to 176.39 mV  sf                          1.22 mV     extracted  met
noise                at most 100 uV       52.6 uV              tt                          47.4 uV     extracted  met
model                at most 0.5 mV       0.035 mV             tt, 70 C                    0.46 mV     model and  met
                                                                                                       extracted
model_vref           169.15 to 170.85 mV  170.09 mV            tt, 27 C                    0.76 mV     model      met
dip_restart          at most 1 %          0.023 %              ss_cold, dip to 0.1 V       0.98 %      extracted  met
trim_range_low       at most 161.5 mV     157.50 mV            tt, code -16                4.00 mV     extracted  met
trim_range_high      at least 178.5 mV    181.86 mV            tt, code +15                3.36 mV     extracted  met
trim_step_min        at least 0.2 mV      0.709 mV             ss_cold                     0.51 mV     extracted  met
trim_step_max        at most 0.95 mV      0.912 mV             ff_hot                      0.038 mV    extracted  met
spread_trimmed       169.15 to 170.85 mV  169.27 to 170.73 mV  ss_cold                     0.12 mV     extracted  met
drift_trimmed        at most 1.5 mV       0.99 mV              ff_hot, 1.1 V               0.51 mV     extracted  met except at sf
drift_trimmed at sf  at most 1.5 mV       1.87 mV              sf, 1.1 V, code -6          -0.37 mV    extracted  missed, pending
buf_offset           -1 to +1 mV          -0.65 to +0.57 mV    ss_cold                     0.35 mV     extracted  met
buf_trimmed          169.15 to 170.85 mV  169.26 to 170.76 mV  sf                          0.09 mV     extracted  met
buf_load             at most 0.17 mV      0.095 mV             sf, 1.1 V                   0.075 mV    extracted  met
buf_current          at most 300 nA       261 nA               tt, 1.2 V, 27 C             39 nA       extracted  met
buf_stability        at least 45 deg      53.3 deg             sf, 20 pF, sourcing         8.3 deg     extracted  met
buf_overshoot        at most 25 %         15.8 %               sf, 20 pF, sourcing         9.2 %       extracted  met
buf_stability_light  at least 45 deg      63.2 deg             ss_cold, 2 pF, sourcing     18.2 deg    extracted  met
buf_overshoot_light  at most 25 %         9.7 %                sf, 2 pF, sourcing          15.3 %      extracted  met
buf_startup          at most 1 %          0.50 %               ss_cold, 1.1 V, 10 us ramp  0.50 %      extracted  met
buf_drift            at most 1.5 mV       1.35 mV              ff_hot, 1.1 V               0.15 mV     extracted  met except at sf
buf_drift at sf      at most 1.5 mV       2.99 mV              sf, 1.1 V                   -1.49 mV    extracted  missed, pending
buf_line             at most 3 mV/V       2.93 mV/V            sf                          0.07 mV/V   extracted  met
buf_noise            at most 100 uV       76.6 uV              tt, 20 pF                   23.4 uV     extracted  met
drift_stretch        at most 0.8 mV       0.72 mV              tt, 1.1 V                   0.08 mV     extracted  met (stretch)
line_stretch         at most 1 mV/V       2.92 mV/V            sf                          -1.92 mV/V  extracted  missed (stretch)
===================  ===================  ===================  ==========================  ==========  =========  ================

The rows spread_crossing, model_vref and dip_restart, the trim rows, the
buffer rows and the corners sf and fs are the project's own. Every row but
the trim rows runs at code 0, and every row runs with the buffer in place.
The model row compares the model, solved from block parameters, with the
extracted Vref at 16 temperatures from 0 to 70 C (Section 4). A stretch
row gates nothing. The buffer's stability is held in four rows, by phase
margin and overshoot at 20 and 2 pF, so that the planted Cc fault reruns
the 20 pF runs alone.

The figures at each corner follow, from the same run (extracted). The
supply current includes the buffer. The drift and line figures restore
the temperature coefficient of xhigh_po, and the others hold its 25 C
sheet value at the corner temperature, so the currents at ss_cold and
ff_hot move with the coefficient (Section 12).

=======================  =========  =========  =========  =========  =========
Figure                   tt         ss_cold    ff_hot     sf         fs
=======================  =========  =========  =========  =========  =========
Vref (mV)                170.07     168.42     171.91     174.32     168.44
vref_buf (mV)            170.01     168.30     171.95     174.28     168.36
supply current (uA)      1.25       0.98       1.72       1.23       1.27
buffer current (nA)      261        204        361        241        282
drift at 1.1 V (mV)      0.72       0.72       1.25       2.85       0.74
drift at 1.95 V (mV)     0.50       0.93       0.90       2.05       0.89
line (mV/V)              2.40       2.68       2.25       2.92       2.19
start-up, worst (%)      0.049      0.037      0.0001     0.058      0.043
phase margin, 20 pF      55.9       53.4       57.6       53.3       58.0
trim code, 27 C, 1.2 V   0          +1         -2         -6         +2
trimmed drift, 1.1 V     0.72       0.62       0.99       1.87       0.51
trimmed drift, 1.95 V    0.50       0.81       0.67       1.21       0.62
=======================  =========  =========  =========  =========  =========

The drawn cell is judged by ``signoff run signoff/ilmref_drawn.toml``.

=============================  ==================================================
Figure                         Value
=============================  ==================================================
size                           314.1 x 250.5 um
area                           78686 um² (0.079 mm²)
extracted wiring capacitance   11.67 pF
extracted devices              1473
DRC (KLayout and Magic)        no error
LVS                            85 devices (48 after merging) and 9 ports matched
=============================  ==================================================

The pfet array takes most of the area, because its gate area alone is
0.023 mm² at 5 x 4 um fingers. The buffer's band across the bottom takes
0.028 mm², most of it the pair and the load at about 3000 um² of gate a
side. Antenna and density rules were not
checked.

3. Typical curves
=================

The curves below are drawn by ``scripts/datasheet_plots.py`` (``make
plots``) from the run folders of the sign-off run and of the psrr bench.

.. figure:: vref_temperature.png

   Vref against temperature at every corner, at 1.1 and 1.95 V (sign-off
   run, temperature bench, extracted).

At tt and 1.1 V, Vref spans 0.72 mV and bows 0.55 mV above the straight
line through its end points, with its peak near 30 C.

.. figure:: vref_supply.png

   Vref against supply at every corner (sign-off run, line bench,
   extracted).

.. figure:: noise_spectrum.png

   Output noise density at tt with its five largest shares, and the part
   that ngspice reports alone (sign-off run, noise bench, extracted).

The noise bench takes each device's share from the ngspice noise summary
and places the device by the nets on its terminals. The shares at tt
follow (sign-off run, extracted). The resistor shares hold the thermal
noise of the xhigh_po bodies, which ngspice leaves out, and the model's
shares are given beside them (model, ``make records``).

==========================  ==========  =========
Share                       Extracted   Model
==========================  ==========  =========
Q1, eight units             39.3 uV     40.0 uV
of which flicker            38.9 uV
Q2                          14.6 uV     14.9 uV
M5b with its segments       17.3 uV     19.1 uV
M4                          13.8 uV     15.0 uV
M1                          4.1 uV      4.3 uV
M2, M3, M5a                 5.7 uV      6.3 uV
R1                          17.6 uV     19.5 uV
R2, R3, Rs                  12.5 uV     13.7 uV
buffer, through its gate    2.4 uV      3.7 uV
total                       52.6 uV     55.2 uV
==========================  ==========  =========

The pair's gate on vref lowers the output pole of vref (Section 7), so the
total fell from 57.2 uV before the buffer to 52.6 uV. The noise of
vref_buf is given below with its own shares (same runs). The buffer
follows vref up to about 4.5 kHz, so the core's noise reaches vref_buf
with less of its high-frequency part.

==========================  ==========  =========
Share at vref_buf           Extracted   Model
==========================  ==========  =========
core, through vref          40.3 uV     41.0 uV
pair                        31.8 uV     31.1 uV
load                        36.6 uV     36.3 uV
tail                        15.8 uV     17.1 uV
output nfet and source      21.3 uV     20.4 uV
Rz                          34.5 uV     34.7 uV
total                       76.6 uV     77.0 uV
==========================  ==========  =========

.. figure:: startup.png

   Power-up at tt for the 10 us and 1 ms ramps to 1.1 V (sign-off run,
   start-up bench, extracted).

With the 10 us ramp Vref first jumps with the supply edge to about
330 mV (115 mV before the buffer, whose pair adds gate capacitance from
its wells on vdd to vref) and falls back before the generator starts. It then overshoots to about
210 mV and settles within 0.6 ms, inside the 1 ms that the specification
allows.

.. figure:: psrr.png

   Supply rejection and output impedance at tt with the 2 pF load
   (``make psrr``, extracted).

.. figure:: ilmref_layout.png

   The drawn cell (``make picture``). The pfet array fills the upper
   left, the PNP array and the resistor row sit at the top right, the
   trim group, generator, start-up and C1 below them, and the buffer is
   the band across the bottom, with the pair at the right and the load
   under Cc at the left.

4. Substrate PNP against the NPN original
=========================================

4.1 Core equations
------------------

Q1 and Q2 share the emitter node ia. Q2 has R2 across its emitter and
base, and R1 runs from its base node nb to vss. The base current of Q1 and
the injected current I_b return to nb through R3, and S is the total
emitter current of Q1 and Q2.

::

    Vref - V(nb) = VEB2 - VEB1 = dV                                  (1)
    dV           = R3·(I_b + I_B1)                                   (2)
    dV           = VT·ln(8·I_C2/I_C1)                                (3)
    Vref         = (R1/R2)·VEB2 + dV + R1·(I_b + I_B1 + I_B2)        (4)
    S            = I_a - VEB2/R2 = I_C1·(1 + 1/beta1) + I_C2·(1 + 1/beta2)   (5)

In the reference design (Section 2) Q1 and Q2 are stacked, carry the same
current, and the pair sets dV = VT·ln N, the main PTAT term, while the
generator current reaches Vref only through the base current of Q2. A
substrate PNP has its collector in the substrate, so the pair cannot be
stacked. Here both emitters hang from ia and M5b holds dV near R3·I_b, so
the pair only sets the split of S between Q1 and Q2. The PTAT part of Vref
is the generator's drop across Rs, gained by (R1 + R3)/Rs.

The model (``ilmref/model.py``) solves (1), (2), (4) and (5) at each
temperature. The VEB and base current of a unit come from a table of one
pnp_05v5 unit swept in VEB, so (3) holds through the table and the two
betas follow the current density of each transistor. I comes from the
generator and mirror blocks with their outputs held, I_a/I and I_b/I from
the same run (I_a/I against V(ia)), and R1, R2, R3 and Rs from two
reference resistors and the units of each chain. Every parameter is taken
at each of 16 temperatures with the resistor coefficient restored (the
``model`` and ``model_blocks`` benches).

4.2 Shares of Vref
------------------

The terms of equation (4) at tt, 27 C and 1.2 V are given below (model,
``make records``), beside the terms of the reference design.

================  ===============================  ================  ========
Share             NPN original                     ilmref            Value
================  ===============================  ================  ========
CTAT fraction     beta/(beta + 1)·(R1/R2)·VBE2     (R1/R2)·VEB2      86.38 mV
generator PTAT    base current of Q2 only          R1·I_b            70.23 mV
dV of the pair    VT·ln N (53.8 mV at N = 8)       R3·(I_b + I_B1)   8.13 mV
base term         inside the terms above           R1·(I_B1 + I_B2)  5.35 mV
Vref                                                                 170.08 mV
================  ===============================  ================  ========

4.3 PTAT current
----------------

The generator current and the PTAT share at tt are given below (model,
block parameters with the Rs coefficient restored).

==================================  =========  =========  =========
Quantity                            0 C        27 C       70 C
==================================  =========  =========  =========
generator current I                 157.1 nA   184.0 nA   233.3 nA
Rs (kOhm)                           730.4      683.5      614.4
generator PTAT share R1·I_b         64.04 mV   70.23 mV   80.06 mV
I_a / I                             2.169      2.172      2.177
S / I_a                             0.324      0.432      0.573
==================================  =========  =========  =========

The drop across Rs is 1.51·VT·ln 25 at 27 C (generator bench,
schematic), not VT·ln K, because M1 sits near moderate inversion and the
slope factor and body effect of M2 do not cancel. I rises faster than
absolute temperature because Rs falls with the card's coefficient, and
R1·I_b does not, because R1 falls with Rs.

4.4 The pair's share
--------------------

In the reference design dVref/d(ln N) is VT, 25.9 mV at 27 C. Here N only
moves the split of S and, through the two betas, the base term. The model
gives dVref/d(ln N) = -2.3 mV at tt (Appendix A), so doubling N lowers
Vref by 1.6 mV, against the 78.4 mV of the PTAT part (R1·I_b + dV). For
that reason the planted circuit fault is a slip of M5b and not a Q1 drawn
with seven units.

4.5 Curvature term
------------------

The bow of each term over 0 to 70 C at tt is given below, as its largest
departure from the straight line through its values at 0 and 70 C (model,
Appendix A). A positive bow sits above the line in the middle.

==============================  ========
Term                            Bow
==============================  ========
CTAT fraction (R1/R2)·VEB2      +0.227 mV
generator PTAT R1·I_b           +0.006 mV
dV                              +0.023 mV
base term R1·(I_B1 + I_B2)      +0.238 mV
Vref                            +0.512 mV
==============================  ========

The transistor runs give a bow of 0.55 mV at 1.1 V and 0.46 mV at 1.95 V
(sign-off run, temperature bench, extracted). In the reference design Q2
runs close to saturation, so the reverse-gain term bends 1/beta2 upward
above about 40 C and cancels the downward bow of VBE (Section 3). Here the
base-collector junctions are reverse biased by Vref and V(nb), that term
is absent, and the base term bows the same way as VEB. The curvature is
not compensated, and it doubles.

5. The 1/beta term at low beta
==============================

The 1/beta correction of the reference design does not survive in this
core. The base term is still there, but it acts on the slope of Vref and
scales with 1/beta. Its main part is B = P - Q with P = R1·I_a/(beta + 1)
and Q = (R1/R2)·VEB2/(beta + 1). At tt P falls from 13.88 to 10.65 mV over
0 to 70 C, because beta grows faster than R1·I_a, and Q falls from 9.38 to
4.55 mV with VEB2 and beta together, so B rises by 1.60 mV (model). The
slope of Vref at tt is set to absorb that rise. At a corner of lower beta P
and Q both grow by beta_tt/beta_corner, and the part of the rise that the
slope at tt does not absorb is left as a tilt.

The terms at 27 C and the drift at each corner are given below (model,
Appendix A, and sign-off run, extracted).

=======  =====  =====  ========  ========  =======  ===========  ===================  =========
Corner   beta1  beta2  P         Q         B        model drift  drift, 1.1 / 1.95 V  mean Vref
=======  =====  =====  ========  ========  =======  ===========  ===================  =========
tt       11.23  11.61  12.38 mV  7.03 mV   5.35 mV  0.55 mV      0.72 / 0.50 mV       170.27 mV
ss_cold  12.60  13.15  11.05 mV  6.31 mV   4.73 mV  0.77 mV      0.72 / 0.93 mV       169.21 mV
ff_hot   10.05  10.30  13.98 mV  7.80 mV   6.18 mV  0.94 mV      1.25 / 0.90 mV       171.58 mV
sf       5.88   5.98   21.83 mV  12.48 mV  9.35 mV  2.38 mV      2.84 / 2.05 mV       174.52 mV
fs       16.69  17.52  8.63 mV   4.86 mV   3.77 mV  0.89 mV      0.74 / 0.89 mV       168.63 mV
=======  =====  =====  ========  ========  =======  ===========  ===================  =========

The model drift is taken at each corner's own supply. The mean Vref is the
mean of the 30 spread samples at 27 C and 1.2 V. At sf beta is 0.52 times
that at tt, B grows by 4.0 mV and Vref by 4.3 mV, and the tilt raises the
drift to 2.84 mV against the limit of 1.5 mV. A sizing that keeps the base
term small at tt cannot hold that tilt at sf. Only a sink of the whole
base current S/(beta + 1) out of nb would cancel P and Q together, and no
such circuit fits at 1.1 V (``doc/design_notes.rst``, 3.5).

6. Supply floor
===============

The floor is set by the generator stack, in which the source-gate
voltage of the diode M4 sits on the drain voltage of M2 and the drop
across Rs. The stacks at ss, 0 C and 1.1 V are given below (``signoff sim
signoff/ilmref.toml op --corner ss_cold``, extracted).

==========  ========================  ========
Stack       Element                   Voltage
==========  ========================  ========
generator   VSG of M4                 810.8 mV
            VDS of M2                 175.4 mV
            I·Rs                      113.8 mV
            sum                       1100.0 mV
core feed   VSD of M5a                305.9 mV
            VEB1                      625.7 mV
            Vref                      168.4 mV
==========  ========================  ========

The pfets on pgate run at 0.58 nA per square there and still need
810.8 mV of gate, against 750.2 mV at tt and 1.2 V. The thick-oxide M2
runs 7.7 % short of its full current at a VDS of 0.1 V and 2.8 % at
0.2 V (L = 8 um, 0 C), and the generator current follows that shortfall
divided by ln K. M2 keeps 175.4 mV, about seven VT at 0 C. The M5a branch
keeps 305.9 mV, so the generator stack is the one that sets the floor. At
sf the cold pfets need more VSG on M4, which leaves M2 short of saturation
at 1.1 V, and the line misses from 0 to about 20 C with typical as well as
low R and C (Section 12). At 0 C with low R and C M2 keeps only 133 mV.

No block has a cascode, and none would fit. A cascode on M3 and M4 or on
M2 would put one more saturation voltage into the generator stack, taken
out of the 175 mV of M2, and one on M5a would take the same from its
306 mV. Only M5b, whose drain sits at vref, has room, but its cascode
would need a bias of its own and was not tried. The supply sensitivity is
held down instead by the thick-oxide M1 and M2 (Early voltage of 71 V
against 9.4 V for nfet_01v8 at a VDS of 0.9 V), pfets at L = 4 um, and K
acting as 25.

7. Output resistance and supply rejection
=========================================

vref is a high-impedance node. It is fed by the drain of M5b, returns to
nb through R3 and carries the bases of Q1 and the gate of the buffer's
pair, so it is meant for the gates of a bias network. Resistive and
switched loads go on vref_buf (Section 9). The figures below come from
the psrr bench (``signoff sim signoff/ilmref.toml psrr --corner
tt,ss_cold,ff_hot,sf,fs``, extracted, 2 pF on vref and 20 pF on
vref_buf).

=======  ============  ============  ============  ===========  ==========
Corner   PSRR 10 Hz    PSRR 1 kHz    PSRR 100 kHz  Zout 10 Hz   Zout pole
=======  ============  ============  ============  ===========  ==========
tt       -48.6 dB      -31.4 dB      -4.4 dB       428 kOhm     42 kHz
ss_cold  -39.3 dB      -29.0 dB      -4.2 dB       492 kOhm     34 kHz
ff_hot   -56.1 dB      -34.0 dB      -5.4 dB       364 kOhm     57 kHz
sf       -46.4 dB      -30.8 dB      -4.3 dB       427 kOhm     41 kHz
fs       -49.7 dB      -31.7 dB      -4.5 dB       428 kOhm     43 kHz
=======  ============  ============  ============  ===========  ==========

The rejection at 10 Hz agrees within 0.1 dB with the slope of the line
sweep at the corner's supply, except at ss_cold (1.5 dB), where 1.1 V is
the end of that sweep. The bench keeps the 25 C sheet value of xhigh_po at
ss_cold and ff_hot. Before the buffer the rejection at tt was -35.7 dB at
1 kHz and -13.2 dB at 100 kHz, and the pole of Zout lay at 99 kHz. The
pair's gate capacitance to its wells on vdd, 3.6 pF of its 4.6 pF, both
lowers the pole and carries the supply into vref above a few kHz
(``doc/design_notes.rst``, 9.5). A load that needs rejection above 1 kHz
must filter vref or vref_buf.

8. Trim
=======

8.1 Operation
-------------

The trim sets I_b, the current that M5b copies into vref, and so the PTAT
part of Vref (R1·I_b + R3·I_b, about 78 mV at tt). M5b keeps 168 fixed
fingers. A sign segment of 32 fingers is on while trim4 is low, and
segments of 16, 8, 4 and 2 fingers are on while trim3 to trim0 are high,
so the fingers into vref are 200 + 2·code for codes from -16 to +15 in
two's complement. Each segment reaches vref through an nfet_01v8 switch
whose source sits on vref, and one inverter drives the switch of the sign
segment. Code 0 is the untrimmed cell. A change of the PTAT part moves
the slope of Vref with its value, so a code that centres Vref also takes
part of the tilt out where the value error comes from the base term.

Vref at a few codes is given below (sign-off run, trim bench, extracted,
at each corner's own supply and temperature). The supply current moves
from 0.963 to 1.019 uA over the codes at tt.

======  ======================  =========  =========  =========
Code    trim4 to trim0          tt         ss_cold    ff_hot
======  ======================  =========  =========  =========
-16     1 0 0 0 0               157.50 mV  157.06 mV  157.33 mV
-8      1 1 0 0 0               163.79 mV  162.74 mV  164.62 mV
-4      1 1 1 0 0               166.93 mV  165.58 mV  168.27 mV
-1      1 1 1 1 1               169.29 mV  167.71 mV  171.00 mV
0       0 0 0 0 0               170.07 mV  168.42 mV  171.91 mV
+1      0 0 0 0 1               170.86 mV  169.13 mV  172.82 mV
+4      0 0 1 0 0               173.22 mV  171.26 mV  175.56 mV
+8      0 1 0 0 0               176.36 mV  174.09 mV  179.20 mV
+15     0 1 1 1 1               181.86 mV  179.06 mV  185.58 mV
======  ======================  =========  =========  =========

The step between adjacent codes is 0.786 mV at tt, 0.709 to 0.710 mV at
ss_cold and 0.910 to 0.912 mV at ff_hot, and every step is positive
(trim_step_min and trim_step_max rows). The step follows the PTAT voltage,
so it is smallest cold and largest hot.

.. figure:: vref_trim.png

   Vref against the trim code at tt, ss_cold and ff_hot, with the typical
   window shaded (sign-off run, trim bench, extracted).

8.2 Trimmed spread and drift
----------------------------

The op bench searches, in every run at 27 C and 1.2 V, the code whose Vref
lies nearest 170 mV (``benches/trim_search.inc``), so the spread rows and
spread_trimmed share their 30 mismatch samples. The temperature bench
searches the code at 27 C and 1.2 V in its own session and then runs its
15 points at that code at the row's supply. The figures are given below
(sign-off run, extracted).

=======  ===============  ===============  ==========  ==================  ==================
Corner   Trimmed, mean    Trimmed, mean    Code,       Trimmed drift,      Trimmed drift,
         - 3 sigma        + 3 sigma        no samples  1.1 V               1.95 V
=======  ===============  ===============  ==========  ==================  ==================
tt       169.32 mV        170.65 mV        0           0.72 mV             0.50 mV
ss_cold  169.30 mV        170.73 mV        +1          0.62 mV             0.81 mV
ff_hot   169.29 mV        170.69 mV        -2          0.99 mV             0.67 mV
sf       169.27 mV        170.72 mV        -6          1.87 mV (missed)    1.21 mV
fs       169.28 mV        170.64 mV        +2          0.51 mV             0.62 mV
=======  ===============  ===============  ==========  ==================  ==================

The trimmed spread holds within the typical window at every corner, with
0.12 mV of margin at ss_cold and sf. Rounding to the nearest code leaves up to
half a step of error, which takes 0.36 to 0.46 mV of the 0.85 mV
half-window, so the margin rests on the mismatch left by the trim and on
30 samples. At sf the code -6 takes the drift at 1.1 V from 2.85 to
1.87 mV, against 1.5 mV, because the trim removes the part of the tilt
that follows the PTAT voltage and leaves the rest of the base term
(Section 5).

8.3 Choosing the code
---------------------

The code is chosen once, at 27 C and 1.2 V, and held on the pins.

1. With every trim pin at vss, read Vref at 27 C and 1.2 V through a
   buffer or a meter of more than 10 GOhm. Vref has an output resistance
   of about 430 kOhm, so 1 nA of load moves it by 0.43 mV.
2. Take the code as (170 mV - Vref)/0.786 mV, rounded to the nearest
   whole number and held within -16 to +15.
3. Read Vref at that code and at the neighbour on the side of the
   remaining error, and keep the nearer of the two.

This is the search that the benches run. At 27 C the step is 0.786 mV at
tt and a few percent more or less at the other processes, so the first
estimate lies within one code of the best.

8.4 Code changes and mode changes
---------------------------------

The code is meant to be set before or at power-up. A change while the
reference runs settles, but it kicks Vref, because a segment that turns
on empties the charge of its drain, which sat at vdd, into vref. The
record below was run once, before the buffer was added (``make
trim_change``: ``benches/trim_change.sp`` at tt, ss_cold and ff_hot,
extracted, 2 pF load, pins driven through 1 kOhm with 1 us edges). The
buffer's pair puts about 4.6 pF of gate on vref, so the kicks and
settling times of the drawn cell differ from the record.

=======  ========================  ========================  ========================
Corner   0 to +15                  +15 to -16                -16 to 0
=======  ========================  ========================  ========================
tt       kick 16 %, 5.3 us to 1 %  kick 13 %, 39 us to 1 %   kick 56 %, 22 us to 1 %
ss_cold  kick 14 %, 5.8 us to 1 %  kick 12 %, 42 us to 1 %   kick 45 %, 23 us to 1 %
ff_hot   kick 31 %, 11 us to 1 %   kick 16 %, 47 us to 1 %   kick 103 %, 26 us to 1 %
=======  ========================  ========================  ========================

The kick is the largest departure from the new value, in percent of that
value, and the time is measured from the code change until Vref stays
within 1 % of its new value. The largest kick comes with the sign
segment, whose drain has the longest wire. After the three changes Vref
returns to its code 0 value within 0.08 uV.

Start-up, restart after a 10 ms power-off, and a 200 us dip to 0.3 V were
also run once at the lowest and highest codes, at ss_cold and ff_hot
(start-up and dip benches with the trim code set, extracted). The worst
start-up error 1 ms after the supply passes 1.1 V was 0.039 % (ss_cold,
code +15), and the worst error after the dip 0.0034 %, against 1 % in
each case.

9. Output buffer
================

9.1 Operation
-------------

ilmref_buffer copies vref to vref_buf, so that the reference can feed a
V-to-I resistor, a switched-capacitor input or a long route, while vref
stays a pin of its own for gate loads. It is a two-stage Miller amplifier
in unity gain. A pfet_01v8 pair with its wells on vdd drives an
nfet_g5v0d10v5 mirror, and an nfet_01v8 common-source stage with a pfet
current source drives vref_buf. Rz and Cc compensate the loop. The tail
and the output source are pfets on pgate, so the buffer's currents follow
I and the buffer starts and stops with the generator. It has no enable of
its own and runs whenever the reference runs.

The pair's gate holds about 4.6 pF on vref and the same on vref_buf beside
the load. Every locked row runs on vref with that gate in place (Section
2), and vref_buf is held by the project's rows below.

9.2 Characteristics
-------------------

The figures below come from the sign-off run (extracted) unless a line
says otherwise. The load range is 100 nA sunk to 100 nA sourced and 2 to
20 pF.

================================  ==============================  ========================================
Figure                            Value                           Run
================================  ==============================  ========================================
offset, vref_buf - vref           mean -0.045 to -0.026 mV,       buf_offset, 30 draws at 27 C and 1.2 V,
                                  3 sigma 0.60 mV                 tt, ss_cold, ff_hot
offset without mismatch           -0.113 (ss_cold) to +0.039 mV   op bench at each corner
                                  (ff_hot), -0.061 mV at tt
load regulation                   0.059 to 0.095 mV over the      buf_load, every corner, 1.1 and 1.95 V
                                  load range
phase margin, 20 pF               53.3 to 58.0 deg                buf_stability, every corner
phase margin, 2 pF                63.2 to 66.1 deg                buf_stability_light, every corner
crossover                         3.0 kHz (ss_cold) to 7.1 kHz    stability bench
                                  (ff_hot)
overshoot of a 1 mV step          12.5 to 15.8 % at 20 pF,        buf_overshoot, buf_overshoot_light
                                  8.9 to 9.7 % at 2 pF
noise, 10 Hz to 100 kHz           76.6 uV (vref 52.6 uV)          buf_noise, tt, 20 pF
quiescent current                 261 nA at tt, 204 nA (ss_cold)  buf_current, op bench at each corner
                                  to 361 nA (ff_hot)
start-up error at 1 ms            0.50 % (ss_cold, 10 us ramp,    buf_startup, every corner, both ramps
                                  1.1 V) at worst                 and supply ends
drift, 0 to 70 C                  1.35 mV (ff_hot, 1.1 V) at      buf_drift
                                  worst, 2.99 mV at sf
line                              2.93 mV/V (sf) at worst         buf_line
================================  ==============================  ========================================

The model's block run of the buffer (Appendix A) gives an offset without
mismatch of -0.095 (ss_cold) to +0.037 mV (ff_hot), within 0.02 mV of the
op bench at every corner.

Sourcing is the harder end of the load range, because it leaves the least
current in the output nfet. Every worst phase margin and overshoot above
is at 100 nA sourced. The loop gain at tt and 20 pF is shown below at both
load ends.

.. figure:: buffer_loop_gain.png

   Loop gain of the buffer at tt with 20 pF, at 100 nA sunk and 100 nA
   sourced (sign-off run, stability bench, Tian's method, extracted).

The drift and line of vref_buf are those of vref within 0.15 mV and
0.01 mV/V, so vref_buf misses the drift goal at sf as vref does (Section
12). The code that trims vref_buf can differ from the code that trims
vref by the offset. With the code searched on vref_buf at 27 C and 1.2 V,
vref_buf lies within 169.26 to 170.76 mV (buf_trimmed, mean and 3 sigma
of 30 draws at every corner).

9.3 Supply current and power
----------------------------

The supply current of the core alone is found in the op session with the
buffer's tail and output source held at zero VSD (``doc/design_notes.rst``,
9.7). The power of the core and of the core with the buffer is given
below at both supply ends, at each corner's own temperature, with
xhigh_po at its 25 C sheet value (op bench of the sign-off run,
extracted).

=======  ===========  ===========  ============  ============
Corner   core 1.1 V   with buffer  core 1.95 V   with buffer
                      1.1 V                      1.95 V
=======  ===========  ===========  ============  ============
tt       1.09 uW      1.37 uW      1.96 uW       2.49 uW
ss_cold  0.86 uW      1.08 uW      1.56 uW       1.97 uW
ff_hot   1.46 uW      1.85 uW      2.64 uW       3.35 uW
sf       1.08 uW      1.35 uW      1.96 uW       2.45 uW
fs       1.09 uW      1.39 uW      1.97 uW       2.53 uW
=======  ===========  ===========  ============  ============

The core draws under 1 uW only at ss_cold and 1.1 V (0.86 uW). Elsewhere
the core draws 1.08 to 2.64 uW, and the cell with its buffer 1.08 to
3.35 uW. With the coefficient of xhigh_po restored, the power is higher
at ff_hot and lower at ss_cold than in the table (Section 12).

10. Sensitivity and spread
==========================

Vref moves with each current of the generator and mirror, because its
PTAT part is a product of current and resistance. The sensitivities at
tt, in mV per unit relative error of each current, are given below
(model, Appendix A). M3 reaches I through ln K, and a strong M4 lowers M3,
M5a and M5b against itself.

================================  =============
Current                           Sensitivity
================================  =============
I_b (M5b)                         +78.6 mV
I_a (M5a)                         +20.1 mV
M3 against M4 (through ln K)      +30.7 mV
M4                                -129.4 mV
I, with every copy                +98.7 mV
offset of M1 or M2 (mV per mV)    +0.79
================================  =============

A 1 % error of the M4 current therefore moves Vref by 1.3 mV. The spread
measured on the extracted netlist is given below (spread and
spread_crossing rows of the sign-off run, 30 samples at 27 C and 1.2 V).

=======  ==============  ==============  =========  =======  ========
Corner   Mean - 3 sigma  Mean + 3 sigma  Mean       3 sigma  Margin
=======  ==============  ==============  =========  =======  ========
tt       167.90 mV       172.01 mV       169.95 mV  2.05 mV  5.59 mV
ss_cold  166.88 mV       170.93 mV       168.90 mV  2.02 mV  4.57 mV
ff_hot   169.18 mV       173.35 mV       171.27 mV  2.09 mV  4.26 mV
sf       171.99 mV       176.39 mV       174.19 mV  2.20 mV  1.22 mV
fs       166.33 mV       170.32 mV       168.33 mV  2.00 mV  4.02 mV
=======  ==============  ==============  =========  =======  ========

The mismatch term is nearly the same at every corner. The margin at sf is
small because the mean there sits 4.2 mV above tt (Section 5).

11. Against the reference design
================================

The published results of "A low-voltage band-gap reference circuit with
second-order analyses" (Section 4 and Table II, measured on silicon) are
set beside ilmref below. Each ilmref figure comes from the sign-off run
(extracted) at the reference design's conditions where the range of
ilmref allows.

=============  ==================================================  ===================================================
Figure         Reference design                                    ilmref
=============  ==================================================  ===================================================
process, pair  0.18 um triple-well CMOS, vertical NPN, N = 8       SKY130, substrate pnp_05v5, N = 8
Vref at 25 C   169.4 mV                                            169.59 mV at 1.1 V, tt
drift          0.76 % over -20 to 100 C at 1 V                     0.72 mV (0.42 %) over 0 to 70 C at 1.1 V, tt
line           1.1 mV/V over 0.95 to 2.5 V                         2.40 mV/V over 1.1 to 1.95 V, tt
power          2.4 uW at 1 V                                       1.36 uW at 1.1 V and 25 C, tt, with the buffer
supply range   0.95 to 2.5 V                                       1.1 to 1.95 V
area           0.029 mm² with a unity-gain buffer                  0.079 mm² with a unity-gain buffer (drawn cell)
=============  ==================================================  ===================================================

The range of ilmref does not reach 1 V, -20 C or 100 C, so those
conditions were not simulated. The core of ilmref alone draws 1.09 uW at
1.1 V and 27 C (tt, op bench with the buffer held off).

12. Known limits
================

The rows below are missed and stand in ``signoff/pending``, or are
stretch rows.

===================================================  =====================================================  ======  ===========================
Item                                                 Best figure                                            Limit   State
===================================================  =====================================================  ======  ===========================
drift at sf                                          2.85 mV at 1.1 V, 2.05 mV at 1.95 V                    1.5 mV  missed, pending (Section 5)
drift_trimmed at sf, code -6                         1.87 mV at 1.1 V, 1.21 mV at 1.95 V                    1.5 mV  missed, pending (Section 8)
buf_drift at sf                                      2.99 mV at 1.1 V, 2.18 mV at 1.95 V                    1.5 mV  missed, pending (Section 9)
line at sf, 0 to about 20 C, typical or low R and C  3.65 mV/V at 0 C, low R and C (extracted, outside CI)  3 mV/V  missed, pending (Section 6)
line_stretch                                         2.92 mV/V at sf                                        1 mV/V  missed, stretch row
===================================================  =====================================================  ======  ===========================

The op, start-up, noise, psrr, spread and dip benches keep xhigh_po at its
25 C sheet value at the corner temperature. With the coefficient
restored, Vref moved by +1.10 mV at ff_hot and -0.27 mV at ss_cold in one
run (``doc/design_notes.rst``, 1.1, schematic). The supply current and
power move with the coefficient as Vref does: the generator current is
set by Rs, whose body is 9.9 % below the sheet value at ff_hot and 6.7 %
above it at ss_cold, so both are higher at ff_hot and lower at ss_cold
than the op bench gives (Sections 2 and 9.3). Temperatures outside 0 to
70 C and supplies outside 1.1 to 1.95 V were not simulated.

The buffer has no enable, so it draws its 204 to 361 nA whenever the
reference runs, and the supply rejection of vref above 1 kHz is lower than
before the buffer (Section 7). Loads outside 100 nA sunk to 100 nA
sourced and 2 to 20 pF were not run.

The model row is judged at tt alone, where the model follows the
extracted Vref(T) within 0.04 mV. At the other corners it is off by an
offset of 0.43 mV (ss_cold), 0.57 mV (ff_hot), 1.07 mV (sf) and 0.91 mV
(fs), while its drift agrees within 0.05 mV (``signoff sim
signoff/ilmref.toml model --corner tt,ss_cold,ff_hot,sf,fs``,
``doc/design_notes.rst`` 6.1). It takes the mirror and generator from
their schematics, whose pfets are written with nf, and against the
schematic top it agrees within 0.014 mV at sf and fs. The model also leaves
out the capacitance of the extracted wiring on vref, so its output pole
is too high and its noise 2.6 uV above that of the noise bench at tt
(55.2 against 52.6 uV, with the buffer's gate on vref).

A supply dip of 200 us to 0.1, 0.3, 0.5 or 0.7 V restarted within
0.023 % at every corner (dip_restart, extracted). Shorter or longer dips
and levels between 0.7 and 1.1 V were not run on the extracted netlist.

Appendix A. Model records
=========================

The tables below are written by ``scripts/model_records.py`` (``make
records``) from the ``model_blocks`` bench at every corner. They are model
figures from block parameters, at each corner's own supply.

.. include:: model_records.rst
