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
unless the row says otherwise. Rows 23 to 28 were found while the model,
the controller's benches and its flow were built and the power-down and
comparator findings were closed, and their figures come from the CI run of 2026-12-25 at 093368a.
Rows 29 to 34 come from a review of the finished specification at 9628dec
on cases that no bench used (other DC inputs, a coherent sine, slower
clocks, a fresh clone), and their figures come from the CI run named
in each row.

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
     - The model's sndr row, at least 47 dB at every corner with the
       comparator's .noise estimate drawn per decision: 48.92 dB
       worst, at ss, in the CI run of 2026-12-25 at 093368a (model).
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
     - The planted faults of the CI run of 2026-12-25 at 093368a: bank64_short (bank 64 of the
       schematic array typed out with 60 units) fails sndr_tt,
       lsb_drive_inverted fails bank_steps, eoc_one_cycle_early fails
       logic_bench, and comparator_input_finger fails the drawn
       comparator's LVS.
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
     - comp_offset at tt (sigma 2.47 mV over 40 samples in the CI run of 2026-12-25 at 093368a),
       and a run of the same 40 samples at ff, 125 C, sigma 2.67 mV
       (``signoff sim signoff/oleander_sar.toml comp_offset --corner ff``
       at 9975070, comparator extracted).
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
       full-scale steps in both directions (six since the guard of row
       27), the power run stopped after its window, and comp_offset read
       by a binary search of 18 cycles in place of a 66-cycle staircase.
       The codes at tt are unchanged.
     - The run-time table of the oleander_sar overview, and the CPU total
       that the CI script prints on its last line: 1661 s and 175.0
       CPU-minutes in the CI run of 2026-12-25 at 093368a, against 891 s and 85.3 CPU-minutes at
       21661be before the model, flow and faults.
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
       large overdrive carries part of the previous one. The source node
       of each converter floats while CKC is low and holds the highest
       input level since the last evaluation.
     - minor
     - None needed for the SAR's residues. The DAC moves the top plates
       as CKC falls, before the source nodes recharge. The offset bench
       holds each level for two cycles and reads the second decision.
     - ``comp_memory`` (stretch row, extracted): the threshold shift
       after a residue of 64 LSB down to 1 LSB, settling as the DAC does
       at ss, is 0.024, 0.11 and 0.21 LSB at ss, tt and ff
       against 0.25 LSB in the CI run of 2026-12-25 at 093368a. Row 27 gives the tracking case.
   * - 22
     - With the kit's n-well diode on the sampler's switched well, the
       wake bench ran past the 30-minute time-out at tt and ss, so CI
       failed with no wake figure.
     - serious
     - The well is an estimated capacitance. The kit's well and p-well
       diode models carry a series resistance that ngspice does not scale
       with area (section 2).
     - ``wake`` at every corner, about 2.5 CPU-minutes a corner.
   * - 23
     - With the stock flow's clock tree of clkbuf_16 the routed controller
       drew 43.8 uW at tt, 27.8 uW of it in the clock network, against a
       controller budget of 20 uW.
     - minor
     - The tree builder gets only clkbuf_1 and clkbuf_2 and builds one
       tree, on the main gated clock, without latency balancing. Each
       bit's decision flops and the output register have their own clock
       gate, and D's upper bits are read from the direction flops. Four
       attempts are recorded in the controller's clock power note.
     - The power row, ``power.controller_uw`` 12.59 uW of
       27.37 uW at tt in the CI run of 2026-12-25 at 093368a, and the flow rows.
   * - 24
     - The model reads the comparator's input only as CKC rises, so a
       controller whose hold ended one cycle early, moving TRK and EN
       during the LSB decision, still converted every code correctly on
       the model.
     - minor
     - The controller's bench checks on every conversion that EN, DIR and
       TRK stay still while CKC is high, and the transistor benches run
       the same controller.
     - ``ctrl_bench``, which gave 1323 failures on that copy of the
       controller (run outside CI).
   * - 25
     - The model had no charge injection of the sampler, so at both ends
       of the range the transistors read one code further from mid-scale
       than the model.
     - minor
     - The model bench reads the held top plate less its input at six
       levels from a block run of the sampler with its array and drivers
       (sampler_hold deck) and adds it per side at the TRK fall. The
       comparator's kickback was measured there at 0.76 mV of spread at
       tt, about 0.1 LSB, and is left out.
     - model_agree: 0, 1, 0 LSB at tt, ss and ff in the CI run of 2026-12-25 at 093368a (model
       against transistors).
   * - 26
     - The standard-Vt logic pfets at L = 0.15 um of the drivers, the park
       delay and the samplers leak about 0.1 uA each when off at ff,
       125 C, so DVDD drew 27.6 uA in power-down against a 1 uA target.
     - minor
     - Every logic pfet is high-Vt, as in the kit's standard cells, but
       the sampler's sampling-edge driver, which is on in power-down.
     - ``pd`` (pd_dvdd_current, 0.549 uA at ff in the CI run of 2026-12-25 at 093368a,
       transistors only). The routed controller's own leak of 1.6 uA at
       ff, 100 C is listed (pd_dvdd_current).
   * - 27
     - An input that falls during tracking leaves the falling side's
       source node high, because CKC stays low for 750 ns between
       conversions. Samples 2.8 LSB from mid-scale read across the MSB
       boundary (scratch whole-circuit sine runs at tt).
     - serious
     - The controller clocks the comparator once more in the second half
       of cycle 1 and drops that decision, so the source nodes are emptied
       83 ns before TRK falls and recharge while the samplers still drive
       the plates. An evaluation in cycle 2, ending as TRK falls, put the
       recharge on the held plates as 3 LSB of gain and was dropped.
     - ``conv``, whose last two conversions step the input 250 ns before
       sampling, from code 251 to 130 and from 4 to 125: 130 and 125 at every corner in
       the CI run of 2026-12-25 at 093368a (127 and 128 before the fix). An input that falls within
       the last 83 ns is not covered and is listed (comparator_memory).
   * - 28
     - The CI run of 2026-12-25 at 6b85068 took 1696 s and 154.9
       CPU-minutes, over the 150 CPU-minute budget. The sampler's gate
       lift made every whole-circuit run about 13 % slower (dc8 at tt,
       431 against 380 CPU-seconds, scratch runs), and the planted array
       fault reran the whole model bench, transistor dc8 included.
     - serious
     - Not mended. sndr_tt and its array fault read model_spectrum, the
       model bench without its transistor dc8, 2.5 CPU-minutes a run
       against 11, but the next run was about 20 % slower in every bench
       with the same circuits.
     - The CPU total on the CI script's last line: 175.0 CPU-minutes and
       1661 s in the CI run of 2026-12-25 at 093368a, listed
       (ci_cpu_budget).

   * - 29
     - dc8, conv and wake put every input at a code centre, where an
       analog error of up to 1.5 LSB still reads within 1 LSB. With the
       dc8 inputs 0.1 LSB inside alternate code edges, codes 8 and 247
       read 6 and 249 at ff (``signoff sim`` of dc8 at fd094dc).
     - serious
     - Every code input sits 0.1 LSB inside a code edge, at the edge that a
       gain above one or a lagging track crosses first. dc8 prints the
       analog error of each input from the top-plate residue before the
       last decision and a gain error from a straight-line fit, judged by
       the project rows analog_error (0.5 LSB) and gain_error (0.25 LSB).
     - dc_codes, convert, wake and convert_low_supply at every corner
       they run, and analog_error and gain_error (1 LSB at worst, and 0.764 and 0.826 LSB at
       ff, missed and listed, in the CI run of 2026-12-26 at 3dc45e7).
   * - 30
     - Cp is about 65 fF at tt and ss and 73 fF at ff while the unit is
       50, 58 and 43 fF, and the samplers' channel charge adds a held
       gain of 0.31 to 0.67 %, so the gain error at full scale was 0.92,
       0.52 and 1.27 LSB at tt, ss and ff (dc8 at fd094dc).
     - serious
     - The unit is 100 fF and the transmission gate and drivers are twice
       as wide (Array sizing for the gain error, section 2). This takes the
       gain error to 0.53, 0.17 and 0.83 LSB, which brings the code rows
       back within 1 LSB but misses the 0.25 LSB target at tt and ff,
       because the transmission gate's held gain spreads by 0.37 %
       across the corners. A bootstrapped switch read 0.05, 0.11 and
       0.04 LSB in a scratch copy and is not built (row 34).
     - gain_error and analog_error, listed with their best figures
       (0.532, 0.166 and 0.826 LSB at tt, ss and ff in the CI run of
       2026-12-26 at 3dc45e7).
   * - 31
     - A 32-sample transistor sine near Nyquist at ss gave 1.2 dB less
       SNDR than the model at ss.
     - serious
     - Most of the gap was the record: 15 cycles in 32 samples repeat
       16 levels, and the model sampled about 1.5 ns before the
       transistors. The model now holds each side one switch aperture
       after the TRK fall, from a sampler_aperture block run, and
       ``make sine`` runs 33 samples of 16 cycles. No circuit mechanism
       was found: every decision followed the top-plate difference.
     - ``make sine`` at 57917e5 on the 50 fF array: transistors 50.36,
       model 50.13 and ideal 51.22 dB at ss, within 0.23 dB. The ideal
       quantiser lies 1.87 dB above the transistors at ff, where the
       model is 1.83 dB below it too (oleander_sar real-number model,
       section 6). On the 100 fF array of row 30 the gap at ss is
       1.15 dB (47.54 against 48.69 dB) and is listed (model_ss_sine).
   * - 32
     - With a 250 kHz clock the held top plate leaks at ff, 125 C and
       codes near the top read 4 LSB high, and no clock range was stated.
       The leak came from the sampler pfet once the turn-on path's off
       current and the lift's forward-biased junctions drew its lifted
       gate down.
     - serious
     - XOBK sits in its own n-well on ONB, the floor is an nfet, the
       turn-on path is stacked and long, and a gate capacitor holds the
       lift below 0.4 V. The datasheet states 500 kHz to 6 MHz.
     - The project row hold_leak (slow_clock at ff, 125 C, 1.62 V, 500 kHz
       against 6 MHz, at most 0.25 LSB): 0.159 LSB in the CI run of 2026-12-26
       at 3dc45e7.
   * - 33
     - ``make convert`` failed on a fresh clone, because it did not build
       the comparator layout that the models configuration names.
     - minor
     - The target builds the layout, and the README opens with the two
       commands that convert and test.
     - ``make convert`` and ``make test`` on a fresh clone at 6141e10:
       the eight inputs convert in about 7 CPU-minutes, and the command
       exits with an error because gain_error misses at tt (0.53 LSB,
       listed); 158 tests passed.
   * - 34
     - The plan for row 30 replaced the transmission gate with a
       bootstrapped switch. Its review showed that the controller tracks
       without bound while idle, so the boost droops (0.17 V a
       millisecond at ff, 125 C in a scratch run), that the gate stands
       above the top plate and the body by more than DVDD unless turned on
       in two steps in an isolated p-well, and that the drivers' pull-down
       left bank 64 at 0.21 V when PARKD rose at ss, 125 C, 1.62 V with
       the doubled bank.
     - serious
     - The bootstrap is not built. The drivers' pull-down follows the
       driver size (bank 64 down in 766 ns against a park delay of
       1979 ns at ss, 125 C, 1.62 V), and the top-plate route estimate
       grew to 29 fF with the array. Array sizing for the gain error,
       section 3, lists the six findings and their answers.
     - driver_settle and pd at every corner, and the array sizing note's
       scratch runs of the bootstrap (its section 4).
   * - 35
     - The documents said no oxide sees more than DVDD in hold, though
       XOBM carries DVDD plus the lift, and gave no input load or
       power-up order.
     - minor
     - Corrected in the sampler's comment, R5 and the datasheet.
     - No run.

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
     - A pfet at L = 0.5 um leaked about a tenth as much, but at the
       width it needed its channel charge put 2 LSB of gain on the codes.
       The built pfet stays 2 x 12 um at L = 0.35 um, and about 20 ns
       after it opens its gate floats and is lifted 0.15 to 0.19 V above
       DVDD, which cuts the leak about fifteen times. Six attempts are
       recorded in the sampler's hold leakage note.
     - The project row convert_low_supply (conv at ff, 125 C with both
       supplies at 1.62 V): 1 LSB in the CI run of 2026-12-25 at 093368a.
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
   * - R5
     - The lifted gate floats while holding. Without a floor it sank to
       3 mV in a static hold at ff, 125 C, where the switch turned on and
       cdac_cp read 2.12 units of Cp, and a lift above DVDD puts more than
       DVDD across the switch pfet's oxide if it exceeds the 0.4 V bottom
       of the input range.
     - serious
     - A diode-connected high-Vt pfet (an nfet since row 32), switched on
       only in hold, holds the gate within 0.4 to 0.7 V of DVDD in a hold
       longer than a conversion, and the lift is set by the channel charge
       of a slow high-Vt series pfet to 0.15 to 0.19 V (0.21 to 0.36 V
       with the gate capacitor XOBM of row 32, from the runs named in the
       oleander_sar datasheet, section 9). The lift stays below the
       0.4 V bottom of the input range, so the switch pfet's oxide sees no
       more than DVDD. XOBM carries DVDD plus the lift across its oxide in
       every hold. The float ends with the hold or at power-down, and no
       logic gate sits on the lifted node.
     - ``cdac_cp``, which holds a static sample, 1.12, 1.3, 1.69 units at ss, tt
       and ff in the CI run of 2026-12-25 at 093368a, and conv at every corner.
