.. ==========================================================================
.. design_review.rst    design review findings and their cover
.. ==========================================================================

Design review of oleander_sar
=============================

The plan was reviewed by reading it against the specification and its locked
limits before any circuit existed, and a second set of cases was later
found by reading the plan again. Every finding that held is listed below
with its failing case, its severity, the fix that was built and the run that
covers it. A run named here is a bench of ``signoff/oleander_sar.toml``,
simulated on the schematic, and its figures come from the CI run of
2026-12-25 (``signoff run`` on a clean clone), unless the row says
otherwise.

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
       12.9 ns against 15 ns. The spread over input is 8.1 ns against a
       2 ns target and is open, on the pending list, because only a
       bootstrapped switch would close it. The convert row at ss.
   * - 2
     - A top-plate parasitic above one unit shrinks the DAC steps against
       the input, so codes 8 and 247 miss by 2 LSB.
     - serious
     - Units of about 50 fF, Cp counts everything on the top plate, and Ct
       is one unit less Cp.
     - ``cdac_cp`` prints Cp, Ct and the total in units. Cp is 1.55 to
       2.17 units (ss to ff), so this finding is still open and listed.
       The bit_steps row reads the gain error it leaves (0.38 LSB at tt,
       0.60 LSB at ff),
       and dc_codes runs at every corner.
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
     - Offset read from one ramp a sample, faults aimed at short benches,
       and the CPU time of each bench recorded. The whole-circuit benches
       at three corners still keep CI past 30 minutes, which is open and
       listed.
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
     - The bit_steps row (``conv.step_err_lsb`` at most 0.25 LSB).
   * - 13
     - A ramp of +-3.2 mV caps the measured offset sigma below the 4 mV
       limit, so the row cannot fail.
     - serious
     - The offset ramp spans +-16 mV in 0.5 mV steps, and a sample with
       no transition inside it gives no figure, which fails the run.
     - comp_offset.

2. Departures from the plan
---------------------------

Building the blocks showed two places where the plan's figures or ports
no longer hold. Both are built as the table below gives.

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
