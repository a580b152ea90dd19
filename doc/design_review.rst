..
   ---------------------------------------------------------------------------
   design_review.rst    review findings of ilmref and their coverage
   ---------------------------------------------------------------------------

=====================
ilmref design review
=====================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below has a failing case, a
severity, the fix taken and the test or run that covers it. Findings
DR1 to DR11 come from the first review of the plan. R1 and R2 come from a
second reading of the plan and were checked here by simulation. DR12 to
DR18 come from the review of the revised plan (layout, base-current term
and model), two of them from runs of the first landed circuit. DR19, DR24
and DR26 come from the review of the sign-off cost and of the drawn
cell's runs. DR20 to DR23 and DR25 come from the review of the trim plan,
and DR27, DR28 and DR30 to DR32 from the review of the buffer plan.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - PNP base-current flicker through about 1.1 MOhm at vref gives
       118 to 150 uV from 10 Hz to 100 kHz when I_b is only 4 times I_B1.
     - blocks noise
     - I_b set equal to the generator current I (15.3 times I_B1 at
       tt, 8.7 at sf), R3 of 28.1 um (about 42 kOhm), no capacitor at nb.
     - noise row (noise bench, tt). The bench prints the share of every
       device group from the ngspice noise summary (Q1 40.7 uV, of which
       40.1 uV flicker, extracted), and the model carries the same
       shares.
   * - DR2
     - Small mirror devices and a 2 x 2 um M1 give 6 to 10 mV of
       3-sigma spread, so ss reaches about 160 mV.
     - blocks spread
     - pfets of 3200 um² or more in weak inversion, M1 of 256 um² (two
       stacks of two 8 x 8 um fingers),
       resistors 1.41 um wide.
     - spread row (30 mismatch samples at tt, ss_cold and ff_hot), and
       the sensitivity table of the datasheet (model, Section 8).
   * - DR3
     - Effective beta of x0.53 at sf raises Vref by about 12 mV with
       14 mV of 1/beta terms.
     - risks spread and drift
     - I_b at least ten times I_B1 at tt (15.3), which holds dV near
       R3·I_b. At sf it is 8.7 (model at 27 C, block parameters).
     - drift, line, start-up and spread rows at the sf and fs corners.
       Drift at sf misses and is pending.
   * - DR4
     - The core starves at 0 C when S = I_a - VEB2/R2 falls below
       10 % of I_a, and drift reaches 2.3 to 3.9 mV.
     - risks drift
     - S held at 0.3·I_a or more at 0 C. The 1/beta bow is stated as
       uncompensated.
     - split bench (``make split``, schematic) prints s_ratio, 0.32 at
       ss_cold and 0 C. Drift row.
   * - DR5
     - A weak-inversion pfet gate near 0.85 to 0.91 V at ss and 0 C
       leaves M2 with 70 to 95 mV at 1.1 V.
     - risks drift at 1.1 V and line
     - pfets at W/L of 200 and 250 at 0.91 nA per square, half the
       planned current, and thick-oxide M1 and M2 with low drain
       sensitivity. M2 keeps 172 mV at ss_cold.
     - op bench prints vds_m2_mv and vsd_m5a_mv from node voltages,
       drift row at 1.1 V.
   * - DR6
     - The zero-current state solves every DC analysis, so a bench can
       pass a reference that never started.
     - risks noise, drift and start-up
     - Every bench seeds its operating points from a power-up transient
       and refuses a figure unless supply current, vdd - V(pgate) and
       Vref lie in their running windows. The start-up bench holds the
       final value of every phase to the same windows.
     - planted start-up fault (op and startup rows), measurement tests
       on dead data.
   * - DR7
     - Q1 drawn with seven units moves Vref by less than 0.6 mV, so that
       fault would not be caught.
     - fault not caught
     - The circuit fault is an M5b slip sized to move Vref by several mV
       (DR15). The datasheet gives dVref/d(ln N) from the model.
     - faults m5b_slip_op and m5b_slip_model.
   * - DR8
     - A single beta in the model misses the transistors by up to 1.7 mV.
     - risks model row
     - The model takes VEB and base current of one unit against VEB, so
       Q1 and Q2 each get the beta of their own current density.
     - model row, 0.036 mV worst at tt against the extracted Vref(T).
   * - DR9
     - The generator current had a slope factor that this circuit was
       said not to have.
     - minor
     - In this kit the drop across Rs is about 1.5·VT·ln K at 27 C,
       because the slope factor and the body effect of M2 do not cancel
       and M1 sits near moderate inversion. Rs is sized from the measured
       drop.
     - generator bench (``make generator``), current and V(Rs)/VT
       against temperature. No row uses it, so CI does not run it.
   * - DR10
     - A supply dip to between about 0.1 and 0.7 V that returns while C1
       is still charged was expected to leave the generator unstarted.
     - minor
     - Not reproduced. While the supply is down, M6 conducts in reverse
       and drains C1 to near the dip level, so M7 restarts the generator.
     - dip bench and its own row dip_restart, dips to 0.1, 0.3, 0.5 and
       0.7 V at every corner.
   * - DR11
     - The kit does contain a vertical NPN (npn_05v5).
     - not a fault
     - The specified PNP core is kept. An NPN mode is later work.
     - none needed.
   * - R1
     - After a power-off to 0 V for 10 ms at ss_cold, C1 keeps 0.34 V, so
       a regular-threshold M7 restarts the generator only after 1.6 ms.
     - blocks start-up
     - M7 is a low-threshold pfet (pfet_01v8_lvt, w=1, l=8). The restart
       now takes 0.17 to 0.49 ms at every corner.
     - startup bench, which runs power-up, power-off and a second ramp at
       every corner, both supply ends and both ramps.
   * - R2
     - Effective beta of x0.53 at sf moves Vref and its slope beyond the
       budgets, and sf is only run as a short operating point.
     - risks spread and drift
     - Held. sf and fs are corners of the sign-off configuration, so
       every row runs there, with a 30-sample spread row of its own.
       Drift at sf stays at 2.93 mV (1.1 V) and 2.15 mV (1.95 V), and a
       core change is needed (design notes, 3.5).
     - drift row and spread_crossing row at sf and fs. Drift at sf is
       pending.
   * - DR12
     - R2/R1 drawn as exactly 7 equal units moves Vref out of the typical
       window while LVS still passes.
     - blocks vref_typical and the model row
     - The unit went into the schematic first. With 7:1 the value at which
       the slope of Vref vanishes was near 168.2 mV, so R2/R1 is 27/4
       (unit 64.7 um), I_a is 2.18 I and Rs is seven straight units of
       66.4 um. Slope, drift and spread were rerun before drawing (design
       notes, 3.6). Units are straight.
     - vref_typical (170.07 mV) and drift on the extracted netlist.
   * - DR13
     - The op and noise benches read @m and @q vectors and name inner
       nets of the blocks, which the flat extracted netlist does not have.
     - blocks every row on the extracted netlist
     - nkick, nsrc and nb are ports of their blocks and are labelled in
       the top cell with pgate, ngate and ia. Row figures come from node
       voltages and source currents. The noise bench values each
       resistor from two reference resistors and the netlist it runs.
       The current split moved to the split bench (``make split``,
       schematic only), which gates nothing.
     - every row on the extracted netlist (``signoff run
       signoff/ilmref.toml``), and the chain tests of the measurement.
   * - DR14
     - The spread margin at sf (0.16 mV) was below the sampling error of
       30 draws.
     - risks spread_crossing
     - M1 as two stacks of two 8 x 8 um fingers and a smaller I_a. The
       schematic margin grew to 1.81 mV at a cost of 0.30 mV of drift at
       sf (design notes, 3.7).
     - spread_crossing on the extracted netlist, 176.04 mV against
       177.61 mV (1.57 mV of margin).
   * - DR15
     - Once the rows run on the extracted netlist, a patch to a cell
       file no longer reaches them, and one extra M5b finger moves
       nothing.
     - blocks the faults check
     - The start-up fault patches the layout script as well as the cell,
       and its build step draws the GDS again. The layout fault, an R1
       unit strapped to its R2 neighbour, patches the layout script only.
       The M5b slip patches the cell and the layout script alike, moves
       the extracted Vref by 7.9 mV and the model's by 7.9 mV.
     - faults startup_kick_removed_op and _startup (vref_typical,
       startup), m5b_slip_op and _model (vref_typical, model_vref) and
       r1_r2_short (LVS of ilmref_drawn.toml).
   * - DR16
     - A sink shaped as I_a/beta or VEB2/(R2·beta) leaves part of the
       base term or doubles it.
     - blocks drift at sf (open)
     - Not built. The closed form of the base term P - Q is held against
       the five corners (design notes, 3.5), and attempt S5 records why
       no whole-base-current sink fits at 1.1 V.
     - drift row at sf, 2.85 mV extracted, pending.
   * - DR17
     - op, line and start-up run their resistors at the 25 C sheet
       value at ss_cold and ff_hot.
     - risks rows at ss_cold and ff_hot
     - Run once with the coefficient restored. Only the line at ss_cold
       moved by a fifth of its margin, so the line bench now restores it
       in every run (design notes, 1.1).
     - the recorded run, and the line row through the temperature
       command.
   * - DR18
     - The extracted netlist runs about 20 times slower and may break
       the CI time.
     - risks CI time
     - Transients and coverage kept as they were. A whole ``.ci/run``
       took 30 min 56 s on 8 cores, about a minute over the aim, and
       197 min of CPU time, which a machine with fewer cores will feel.
     - the recorded time of the whole ``.ci/run`` in the README.
   * - DR19
     - The sign-off does not fit a CI machine with two cores. A clean
       ``.ci/run`` took 141 to 197 min of CPU time, most of it in the
       3 ms power-up at a 5 us step of every extracted run (14.3 s of
       the 19 s of one op run).
     - blocks every new row
     - Power-up of 1.5 ms at a 20 us step under KLU, chosen from the
       power-up record of 20 corner runs (design notes, 7.1). Every
       temperature point of a corner and supply end, the model's top
       points, its blocks and its PNP unit in one session each (7.2).
       KLU in the start-up and dip transients. No row, corner,
       temperature point, draw or fault was dropped.
     - the CPU time of a clean-clone ``.ci/run`` and each bench's share,
       in the README: 40.7 min of CPU time and 8 min 51 s on 8 cores,
       with the op bench at 43 % and the temperature bench at 13 %.
   * - DR20
     - A trim of R1 scales every term of Vref and leaves the tilt at sf,
       where the value error comes from the base term that rises with
       temperature.
     - decides where the trim acts
     - The trim acts on I_b, the current that M5b and the trim segments
       copy into vref, so a code changes the PTAT part and its slope
       together.
     - drift_trimmed at every corner and both supply ends. At sf the
       searched code is -6 and the drift falls from 2.84 to 1.87 mV at
       1.1 V and from 2.05 to 1.21 mV at 1.95 V (extracted). The row is
       still missed at sf and 1.1 V and stands in ``signoff/pending``.
   * - DR21
     - Pfet switches with one inverter on trim4 reverse every step and
       put code 0 at 198 fingers, and LVS cannot see it because schematic
       and layout share the error.
     - blocks every trim row
     - nfet_01v8 switches (0.42/1) outside the well with the source on
       vref and the gate at vdd when on, trim3 to trim0 on the gates
       directly and one inverter for trim4, so that the fingers into vref
       are 200 + 2·code.
     - trim_step_min at tt, ss_cold and ff_hot (smallest step 0.709 mV at
       ss_cold, every step positive), and vref_typical at code 0
       (170.073 mV extracted, against 170.07 mV before the trim).
   * - DR22
     - The pfet array has no free slot for the 30 added fingers, a switch
       cannot sit in a row whose strap ties every gate to pgate, and the
       M5b slip fault used the dummy slots.
     - blocks the layout and the faults check
     - The sign segment is 16 of M5b's 100 pairs, point-symmetric, on a
       sixth met2 track in the rows that hold it. The added segments, the
       switches and the inverter are a trim group beside the array. The
       slip fault now draws the 16-finger segment of trim3 onto vref past
       its switch (216 fingers at code 0).
     - ``signoff run signoff/ilmref_drawn.toml`` (DRC, LVS of every device
       and of the trim pins, extraction) and the fault entries
       m5b_slip_op, m5b_slip_model and trim_segment_open.
   * - DR23
     - A code searched at the row's own supply lies 2 to 3 codes off the
       code of 27 C and 1.2 V, so the trimmed drift would be judged at a
       code that no user picks.
     - risks the trimmed drift figure
     - One include (``benches/trim_search.inc``) searches the code at
       27 C and 1.2 V, in the op bench and in the temperature sessions,
       which then move to the row's supply. The code is printed as a
       figure.
     - drift_trimmed and its printed code at every corner and supply end
       (tt 0, sf -6, extracted).
   * - DR24
     - KLU reaches .noise through the shared fixture or the [spice]
       options and gives no noise figure or a wrong one.
     - risks the noise row
     - KLU only before the power-up transient, ``option sparse`` after
       it, and a noise measurement that fails unless every analysis after
       the power-up reset names the sparse solver in the run log. Sessions
       that run no .noise or .ac (op, trim, temperature, line) set KLU
       again for their operating points (design notes, 8.8).
     - noise row at tt (57.5 uV, extracted, unchanged), and the unit
       tests with a KLU log, which the measurement refuses.
   * - DR25
     - Rounding to the nearest code alone gives a 3-sigma of 0.87 LSB,
       and 30 draws understate sigma, so a step above 0.95 mV would fail
       the trimmed spread by itself.
     - risks spread_trimmed
     - Segments of 2 fingers, so the step is 0.71 to 0.91 mV over tt,
       ss_cold and ff_hot, and a step row that holds it at 0.2 to
       0.95 mV.
     - trim_step_max (largest step 0.912 mV at ff_hot, extracted) and
       spread_trimmed at every corner.
   * - DR26
     - Line misses at sf, 0 C, 1.1 V with low R and C: 3.65 mV/V
       extracted, M2 keeps 133 mV.
     - a row at a corner inside the ranges
     - Not mended. Three attempts (lvt mirror, half the current per
       square, longer M2) and their combination with doubled resistors
       reach 3.22 mV/V at best, because the steady rise above 1.2 V is
       the output conductance of the mirror pfets (design notes, 4.1).
     - listed in ``signoff/pending`` as crossing_sf_cold_lowr with its
       best figure and the three records.
   * - DR27
     - The pair's gate capacitance on vref_buf, 10 to 19 pF at 0.05 nA
       per square, brings the second pole down to the crossover at
       20 pF and leaves a phase margin of 33 to 41°.
     - blocks buf_stability
     - The pair at 750/4 a side (about 3000 um², 4.6 pF of gate) runs at
       0.04 nA per square with a tail of about I/12, so the crossover
       is 3.0 to 7.1 kHz. Cc is 5 pF of cap_mim_m3_1 with Rz of 1.47 MOhm
       (design notes, 9.1 to 9.3).
     - buf_stability at 20 pF, every corner: 53.3° at worst (sf, 100 nA
       sourced), and buf_overshoot 15.8 % at worst (extracted). The
       planted cc_open fault reads -42 to -51° and is caught.
   * - DR28
     - Sourcing 100 nA at ss_cold leaves little current in the output
       nfet, so gm2 and the second pole fall and the right-half-plane
       zero comes close.
     - a stability fault inside the load range
     - The output source is 300/1 (246 nA at tt, 192 nA at ss_cold),
       which leaves at least 92 nA in the output nfet, and Rz sits above
       1/gm2 at that current. The first cut, 1250/4 as 25 um fingers,
       gave 158 nA at tt and a margin of 32° (design notes, 9.3).
     - buf_stability and buf_stability_light at 100 nA sunk and 100 nA
       sourced, every corner: the sourcing end is the worse one
       everywhere, 53.3° at 20 pF and 63.2° at 2 pF at worst
       (extracted).
   * - DR30
     - The buffer and enable rows and the dearer extracted runs overrun
       75 CPU-minutes on a two-core machine.
     - breaks CI
     - buf_load, the vref_buf code search and the buffer's current are
       points and alters of the op session, the offset and trimmed rows
       share the 30-draw runs of the spread rows, the temperature, line,
       start-up and noise sessions print the vref_buf figures from the
       runs they already make, the stability bench runs one session per
       corner and load capacitance with its operating points and steps
       under KLU, the bias sources are a few wide devices, and the Cc
       fault reruns the 20 pF rows alone.
     - the CPU time of a clean-clone ``.ci/run`` and each bench's share,
       in the README: 81.9 min of CPU time and 15 min 54 s on 8 cores,
       over the budget and pending (65.0 to 78.3 min in earlier
       clones), with the op bench at 34 %, the temperature bench at 16 %
       and the faults at 16 % of the release run. The extracted op run was timed when the buffer was
       first drawn, after the benches were written (design notes, 9.8).
   * - DR31
     - From 100 nA sunk to 100 nA sourced the output nfet's current
       changes by a factor of 3.5, which at a first-stage gain of 250
       moves vref_buf by 0.22 mV.
     - minor
     - An nfet_g5v0d10v5 mirror load at L = 8, whose Early voltage is
       40 V with its drain near 0.45 V, where nfet_01v8 reaches 8 V. A1
       is 464 at tt, 546 at ss_cold and 329 at ff_hot (schematic design
       decks, design notes 9.2).
     - buf_load at every corner and both supply ends: 0.095 mV at worst
       (sf, 1.1 V, extracted).
   * - DR32
     - 1000 um² devices give a 3 sigma of 1.1 mV before the systematic
       offset, and 30 draws understate sigma.
     - minor
     - Pair and load at about 3000 um² a side, and the output nfet sized
       so that its VGS sits within about 50 mV of the load's, which holds
       the offset without mismatch to -0.113 to +0.039 mV over the five
       corners (design notes, 9.4).
     - buf_offset, 30 draws at tt, ss_cold and ff_hot: mean -0.045 to
       -0.026 mV, 3 sigma 0.60 mV, worst -0.65 and +0.57 mV (extracted).
   * - DR33
     - Line at sf misses from 0 to about 20 C with typical R and C, not
       only with low R and C.
     - minor
     - Not mended, as DR26; the documents say so.
     - no row; pending as crossing_sf_cold_lowr.
