.. ==========================================================================
.. design_review.rst    design review findings and their cover
.. ==========================================================================

Design review of oleander_sar
=============================

The plan was reviewed by reading it against the specification and its locked
limits before any circuit existed, and a second set of cases was later
found by reading the plan again. Every finding that held is listed below
with its failing case, its severity, the fix that was built and the run that
covers it. A run named here is a bench of ``signoff/oleander_sar.toml``.
Rows 1 to 13 hold figures of the first cut, from the CI run of 2026-12-25 on
the schematic, unless the row says otherwise. Rows 14 to 22 hold figures of
the second cut, from ``signoff sim`` runs of single benches on 2026-12-25
with the comparator extracted and every other block on the schematic,
unless the row says otherwise.

1. Findings
-----------

The table below holds one row for each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 0.9 V input at ss, -40 C, 1.62 V stalls a sampler of standard
       devices, so tracking does not finish.
     - serious
     - Sampler and VCM switches are nfet_01v8_lvt (L = 0.5 um) with
       pfet_01v8_lvt.
     - ``sampler_tau`` at ss reads eleven inputs from 0.4 to 1.4 V, worst
       9.5 ns against 15 ns with the body-switched sampler of row 14. The
       spread over input is 5.9 ns against a 2 ns target and stays on the
       pending list. The convert row at ss.
   * - 2
     - A top-plate parasitic above one unit shrinks the DAC steps against
       the input, so codes 8 and 247 miss by 2 LSB.
     - serious
     - Units of about 50 fF, Cp counts everything on the top plate, and Ct
       is one unit less Cp.
     - ``cdac_cp`` prints Cp, Ct and the total in units. Three attempts
       are recorded (row 15), and Cp is still 1.22 to 1.77 units with the
       comparator extracted, so this finding stays open and listed. The
       bit_steps row reads the gain error it leaves, and dc_codes runs at
       every corner.
   * - 3
     - 1.9 mV rms of non-quantisation noise gives 47.1 dB at -0.5 dBFS.
     - minor
     - Everything but quantisation is held to 1.4 mV rms.
     - The model's sndr row (not built yet, listed in the pending file).
   * - 4
     - EOC at the edge opening cycle 11 gives eleven cycles.
     - minor
     - D loads and EOC rises at the edge that closes cycle 11.
     - The cycles row (``conv.cycles``).
   * - 5
     - Driver logic on AVDD leaks 0.8 to 1.4 uA in power-down at ff, 125 C.
     - serious
     - AVDD feeds the comparator alone. Driver and sampler gate logic, the
       park delay and the interface sit on DVDD.
     - pd_current at ff. The pd bench prints the DVDD and reference-pin
       currents beside it. DVDD itself leaks 26.4 uA at ff, against a
       1 uA stretch target (pd_dvdd_current), and is listed.
   * - 6
     - A planted fault in a drawn block or in a sigma row cannot fail.
     - minor
     - Circuit faults go into blocks that stay schematic, and the model
       takes measured bank capacitances.
     - The planted faults (not built yet, listed in the pending file).
   * - 7
     - The filter outputs rested high in power-down and Ct's bottom plate
       floated.
     - minor
     - Filter outputs rest low in every mode, and Ct's bottom plate is
       wired to AVSS.
     - The pd bench's rail check (``pd.offrail_mv``).
   * - 8
     - PD in mid-conversion steps a floating top plate below AVSS.
     - minor
     - PD returns the sampler to tracking at once, the bottom-plate
       pull-down is slow, and the clamp closes last.
     - The wake bench, which raises PD in mid-conversion and prints the
       top-plate extremes.
   * - 9
     - The benches had no run-time budget, so CI could run past its aim.
     - serious
     - Offset read from one search a sample, faults aimed at short
       benches, and the CPU time of each bench recorded. Row 16 gives the
       second cut's run time.
     - The run-time section of the oleander_sar overview, and the CI
       script, which prints its wall time.
   * - 10
     - Every offset term is largest at ff, 125 C.
     - minor
     - The offset items are allotted at ff, 125 C.
     - comp_offset at tt, and a recorded run at ff, 125 C.
   * - 11
     - With one PARK net the clamp closes while TRK still holds the
       sampler on, so the input drives AVSS through the clamp for the
       whole sleep.
     - serious
     - A clockless delay (``sar_park``) makes PARKD, which opens the
       samplers and then clamps the top plates, only after the bottom
       plates have been pulled down.
     - The pd bench fails on input-pin current (``pd.iin_ua``) and on any
       off-rail node (``pd.offrail_mv``).
   * - 12
     - An inverted LSB drive passes every code row while SNDR falls to
       about 41 dB.
     - serious
     - The conv bench reads the signed differential top-plate step of
       every bit.
     - The bit_steps row (``conv.step_err_lsb`` at most 0.25 LSB), and the
       bank_steps row with its planted fault (row 18).
   * - 13
     - A ramp of +-3.2 mV caps the measured offset sigma below the 4 mV
       limit, so the row cannot fail.
     - serious
     - The offset is searched over +-16 mV (a 0.5 mV staircase in the
       first cut, a binary search to 0.06 mV now), and a sample with no
       transition inside that range gives no figure, which fails the run.
     - comp_offset.
   * - 14
     - A 0.98 V differential sine at 218.75 kHz through 100 ohm, held by
       the samplers at ss, -40 C, 1.62 V, departs from a fitted sine by
       2.6 mV rms, because the tracking time constant spreads from 4.9 to
       12.9 ns over input. With quantisation that gives 46.1 dB, below
       the 47 dB SNDR row.
     - serious
     - The switch pfet sits in a well of its own, tied to the input while
       tracking and to DVDD while holding and in PD, so its body effect
       vanishes where it carries mid-scale. The pfet is 2 x 12 um at
       L = 0.35 um, the dummies are removed and the pfet gate edge is made
       fast. A wider pfet at L = 0.5 um met the row with more margin but
       put 2 % of the input onto TOP as channel charge, 2 LSB at both
       ends (sar_sampler injection note). The new circuit was reviewed
       before it was built (section 3).
     - ``sample_dist`` (project row at most 1.0 mV rms, every corner):
       0.79 mV at ss. ``sampler_tau`` reads 7.5 ns worst at ss, and its
       spread of 3.5 ns over input stays listed.
   * - 15
     - Cp of 1.55 to 2.17 units shortens the DAC steps, so the codes near
       both ends of the range use the whole 1 LSB before the comparator
       is drawn.
     - serious
     - Attempt 2 removed the sampler dummies and narrowed the nfet (Cp
       1.05 to 1.54 units on the schematic). Attempt 3 chose Ct with the
       comparator extracted, where Cp is 1.12 to 1.69 units with the
       final switch, so Ct stays at the smallest capm. One unit needs a
       unit cell near 100 fF, a change of the plan that is not built.
     - ``cdac_cp`` and ``bank_steps`` (array gain -0.25 % at tt). The
       gain error at code 247 is 0.30, 0.15 and 0.62 LSB at tt, ss and
       ff. bit_steps is met at tt and ss (0.20 and 0.12 LSB) and missed
       at ff (0.30 LSB), and stays listed with top_parasitic.
   * - 16
     - A whole-circuit run took 13 to 15 minutes a corner and one CI run
       about 115 CPU-minutes, before the model, flow and faults.
     - serious
     - KLU in the whole-circuit benches (device bypass tried and left off,
       because it moved two codes), conv cut to four conversions with
       full-scale steps in both directions, the power run stopped after
       its window, and comp_offset read by a binary search of 18 cycles
       in place of a 66-cycle staircase. The codes at tt are unchanged.
     - The run-time table of the oleander_sar overview, and the CPU total
       that the CI script prints on its last line: 891 s and 85.3
       CPU-minutes in the CI run of 2026-12-25 at 21661be.
   * - 17
     - The pd bench printed the supply currents signed, so an AVDD pin
       driven backwards would pass its lone maximum.
     - minor
     - The judged pd currents are magnitudes, and the signed currents are
       printed beside them for information.
     - ``pd`` (``pd.iavdd_ua``, ``pd.idvdd_ua``).
   * - 18
     - An inverted LSB drive passes every code row and only fails a
       whole-circuit row, which a planted fault would rerun at every
       corner.
     - minor
     - A block run of sar_analog steps every bank in turn, both ways, and
       reads its signed top-plate step with the array gain taken out.
     - ``bank_steps`` (project row at most 0.25 LSB, 0.043 LSB at tt) and
       the planted fault ``lsb_drive_inverted``, which reads 2.01 LSB.
   * - 19
     - The first comparator layout decided the same way at +1 mV and
       -1 mV, because its twin nets differed by up to 5 fF.
     - serious
     - The layout is a mirror image about one axis, the input pair is
       split A B B A B A A B with dummies, and the crossing pairs swap
       tracks at the axis. The twin nets agree within 0.05 fF.
     - ``signoff/sar_comparator.toml`` (decision_time, extracted) and
       comp_delay, comp_offset and dc_codes with the comparator extracted.
   * - 20
     - comp_noise summed the noise of the degeneration resistors by their
       schematic names, which the extracted netlist does not keep, so the
       bench gave no figure once the comparator was drawn.
     - minor
     - The deck writes its noise plot, and the measurement package sums
       every resistor inside the comparator, whatever its name.
     - ``comp_noise`` (0.184 of 0.254 mV at tt, extracted).
   * - 21
     - In the offset search an input 1.9 mV below the offset read high
       right after a cycle 34 mV below it, so the first decision after a
       large overdrive carries part of the previous one.
     - open
     - The offset bench holds each level for two cycles and reads the
       second decision. The effect on the SAR's later decisions after a
       large MSB overdrive is not measured yet.
     - Listed on the pending list (comparator_memory), for the model's
       decision-time and offset runs.
   * - 22
     - With the kit's n-well diode on the sampler's switched well, the
       wake bench ran past the 30-minute time-out at tt and ss, so CI
       failed with no wake figure.
     - serious
     - The well is an estimated capacitance. The kit's well and p-well
       diode models carry a series resistance that ngspice does not scale
       with area (section 2).
     - ``wake`` at every corner, about 2.5 CPU-minutes a corner.

2. Departures from the plan
---------------------------

Building the blocks showed three places where the plan's figures or
structure no longer hold. Each is built as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Plan
     - Built
     - Covered by
   * - The bottom-plate pull-down takes about 700 ns.
     - It takes 390 to 460 ns (ff to ss). The park delay of about 2 us
       still leaves a margin of at least 4.3 times at every corner.
     - ``driver_settle`` prints ``pd_fall_ns``, ``parkd_delay_ns``
       and ``park_margin``.
   * - sar_sampler ports VIN TOP TRK TRKB PARK AVDD AVSS.
     - VIN TOP TRK PARKD DVDD DVSS AVSS. The sampler makes its own TRKB on
       DVDD and opens on PARKD, the delayed park net of finding 11.
     - The pd and wake benches.
   * - The sampler nfet sits in deep n-well with its p-well following the
       input, beside the pfet's well.
     - Only the pfet's well follows the input. The kit's p-well diode
       models carry a series resistance that ngspice does not scale with
       area, so a floating p-well node stopped every ss run with a time
       step too small. Without that diode the full version gave 0.77 mV
       against 0.79 mV for the pfet alone (scratch runs at ss).
     - ``sample_dist`` and ``sampler_tau`` at every corner.

3. Review of the body-switched sampler
--------------------------------------

The new sampler was reviewed before it was built, by reading the
specification and the sampler's plan alone and working its cases with
small ngspice checks. The findings and how the built circuit answers them
are listed below. The answers come from ``sampler_tau`` and ``sample_dist``
runs and from a block run of one sampler with its array at tt, ss and ff,
and at tt and ff with 125 C and DVDD at 1.62 V (schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - While holding at ff, 125 C with DVDD at 1.62 V and 1.4 V on the
       input, the switch pfet has its gate only 0.22 V above its source
       and leaks 32 to 54 nA into TOP, about 1 LSB over a conversion.
     - serious
     - Not mended. A pfet at L = 0.5 um leaked about a tenth as much
       (10.3 nA with TOP at 0.4 V), but at the width it needed its
       channel charge put 2 LSB of gain on the codes. The built pfet is
       2 x 12 um at L = 0.35 um, and the leak stays.
     - The project row convert_low_supply (conv at ff, 125 C with both
       supplies at 1.62 V) reads 6 for the input at 8, 2 LSB, and is
       listed. At the ff corner itself the leak is under 0.1 nA.
   * - R2
     - In PD a body-tie pfet with no gate drive and 1.58 V across it
       draws 147 nA from the input pin at 0.4 V, ff, 125 C.
     - serious
     - The well tie pfet is standard-Vt and leaks about 3 pA at zero
       gate drive. There is no p-well tie.
     - ``pd`` (pd_input_current), and the block run: 0.5 nA at most at
       0.4 V, 6.4 nA at most at 1.37 V.
   * - R3
     - A body tie that closes before TOP has followed a new input
       forward-biases the switch junction (0.56 V at wake with a 1 ns
       delay).
     - minor
     - The tie closes 15 to 21 ns after the gate opens at every corner,
       from a starved inverter into a MOS capacitor.
     - The block run: TOP stays at most 0.31 V above the well, and 5 mV
       at wake.
   * - R4
     - At ss a tie of small gates lags the input near mid-scale by up to
       56 mV, which adds 0.1 to 0.2 mV of held distortion.
     - minor
     - The tie is an lvt nfet beside the pfet, and the well stayed
       within 7 mV of the input along the ss sine (with the 2 x 24 um
       switch).
     - ``sample_dist`` at ss.
