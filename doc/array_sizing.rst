.. ==========================================================================
.. array_sizing.rst    array, sampler and driver sizes for the gain error
.. ==========================================================================

Array sizing for the gain error
===============================

Each side of the DAC becomes an array of 100 fF units (4.85 µm growing to
6.92 µm square), with banks of 64, 32, 16, 8, 4, 2 and 1 units and a
terminating capacitor Ct of 35.8 fF at tt. The transmission-gate sampler
is replaced by a bootstrapped nfet_01v8_lvt switch, 2 x 6 µm at
L = 0.35 µm, whose gate follows the input while tracking. The bank
drivers double in size (8 6 4 3 2 1 1 becomes 16 12 8 6 4 2 2). With these
sizes the gain error at full scale is predicted at 0.06, 0.12 and 0.15 LSB
at tt, ss and ff, against a target of 0.25 LSB at every corner. This is a
plan. Nothing in it is built, and the bootstrap circuit itself is not yet
drawn as transistors.

Every figure below is from the schematic with the comparator extracted,
run with ``signoff sim`` on one bench at a time. Runs of the present
design are at fd094dc. Runs of a candidate are at fd094dc too, in a
scratch copy of the tree in which only the changes named in its table row
were made.

1. Gain terms of the present design
-----------------------------------

With top-plate sampling the array converts the charge held on TOP. The gain
of the converter at full scale is then

   G = (127 Cu + Ct + Cp) / (128 Cu) + g_h

where Cp is everything on TOP but the banks and Ct, averaged over the
input range, and g_h is the held-gain error of the sampler, the part of
its channel charge that follows the input. The comparator's input is part
of Cp. A term of +1 % reads codes outward by 1.28 LSB at full scale. Note
that a charge-injection dummy does not remove g_h. Its channel takes
charge at the input level as it turns on, but the charge it holds when the
code is decided follows the plate's level then, near VCM, so the converted
charge still holds the switch's share (the failure note "sar_sampler:
channel charge of a wide switch read as gain" gives the measured case).

The terms of the present design are listed below. Cp's parts are taken
from cdac_cp with one part left out at a time (scratch decks). The held
gain is the amplitude of the held sine of sample_dist against the 0.98 V
input.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term, present design
     - tt
     - ss
     - ff
   * - unit Cu (cdac_cp)
     - 50.0 fF
     - 57.9 fF
     - 42.8 fF
   * - comparator input, idle
     - 34.1 fF, +0.53 %
     - 34.6 fF, +0.47 %
     - 40.8 fF, +0.75 %
   * - sampler, switch open
     - 9.4 fF, +0.15 %
     - 10.1 fF, +0.14 %
     - 10.9 fF, +0.20 %
   * - top-plate route, estimate
     - 20 fF, +0.31 %
     - 20 fF, +0.27 %
     - 20 fF, +0.37 %
   * - Cp term, (Cp + Ct − Cu)/(128 Cu), cdac_cp
     - +0.253 %, 0.32 LSB
     - +0.131 %, 0.17 LSB
     - +0.525 %, 0.67 LSB
   * - array gain from the plates, bank_steps
     - −0.246 %
     - −0.123 %
     - −0.377 %
   * - held gain g_h, sample_dist
     - +0.521 %, 0.67 LSB
     - +0.306 %, 0.39 LSB
     - +0.673 %, 0.86 LSB
   * - held slope, sampler_hold, 0.4 to 1.4 V
     - +0.49 %
     - +0.29 %
     - +0.63 %
   * - sum, bank_steps and held gain
     - +0.77 %, 0.98 LSB
     - +0.43 %, 0.55 LSB
     - +1.05 %, 1.34 LSB
   * - whole circuit, dc8 gain_err_lsb
     - 0.92 LSB
     - not run
     - 1.27 LSB

The commands were ``signoff sim signoff/oleander_sar.toml cdac_cp
--corner tt,ss,ff -j 2``, the same for bank_steps and sample_dist, and
sampler_hold, which has no row, from a scratch configuration that lists
its deck. The dc8 figures are from ``signoff sim
signoff/oleander_sar.toml dc8 --corner tt,ff`` at fd094dc. The sum of the
block terms stands within 0.08 LSB of dc8 at both corners run. cdac_cp
reads the Cp term at ff 0.15 % above bank_steps, because it moves VIN with
TOP while a conversion holds VIN at the input level. Both are listed in
section 3.

The comparator's input in its evaluation phase is about 150 fF (cdac_cp
with CKC held high, scratch). It does not enter the gain, because every
decision that sets the code is taken with both plates near VCM, so the
evaluation charge is common to the two sides. Its kick, read 40 ns after
one CKC pulse in sampler_hold, changes by less than 0.05 mV between
0.6 and 1.4 V at every corner and is not a gain term.

The spread from ss to ff is 0.62 % (0.79 LSB), against a window of
0.39 % for ±0.25 LSB. The held gain alone spreads by 0.37 %, because the
channel charge of a transmission gate grows with its overdrive and
conduction range at ff, while Cp in fF stays nearly fixed as the unit
shrinks to 0.86 of its tt value.

2. Candidates
-------------

The candidates are compared below at the worst of the three corners. Ct
is set in each to centre the error between ss and ff, or kept at the
smallest capm where the centre lies below zero. Figures marked
"predicted" scale the measured terms of section 1, and the others come
from cdac_cp (Cp term) and sampler_hold or sample_dist (held gain) on the
candidate's scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Candidate
     - tt
     - ss
     - ff
     - Outcome
   * - A, present: 50 fF, gate 2 x 12 µm pfet and 2 x 3 µm nfet
     - +0.77 %
     - +0.44 %
     - +1.20 %
     - 1.53 LSB at ff
   * - B, 100 fF, gate twice as wide, drivers twice, Ct minimum
     - +0.32 %
     - +0.04 %
     - +0.61 %
     - 0.78 LSB at ff, Ct cannot go lower
   * - C, 100 fF, gate 1.4 times as wide (predicted)
     - +0.12 %
     - −0.10 %
     - +0.36 %
     - 0.47 LSB, and sample_dist about 1.2 mV at ss
   * - D, 50 fF, comparator source parked while idle (predicted)
     - +0.74 %
     - +0.41 %
     - +1.06 %
     - 1.36 LSB at ff
   * - E, 50 fF, bootstrapped nfet, Ct minimum
     - +0.15 %
     - +0.05 %
     - +0.44 %
     - 0.56 LSB at ff, Ct cannot go lower
   * - F, 75 fF, bootstrapped nfet (predicted)
     - −0.05 %
     - −0.15 %
     - +0.15 %
     - 0.19 LSB
   * - G, 100 fF, bootstrapped nfet, Ct 35.8 fF
     - −0.05 %
     - −0.09 %
     - +0.12 %
     - 0.15 LSB, chosen

Candidate B keeps the ratio of switch to array, so g_h and the sampler's
share of Cp in units are those of A, and only the fixed 54 to 58 fF of
the comparator and the route shrink in units. No unit size brings a
transmission gate inside the window: with a gate wide enough for
sample_dist at ss (at least 0.88 of today's ratio to the array, taking
the distortion as the inverse 1.3 power of the pfet width, as in the
three widths of the injection-gain note), the held
gain spreads by 0.32 % on its own. Candidate D moves the comparator's idle
input from 24 to 21 fF at tt and from 31 to 24 fF at ff (schematic
comparator, XPARKP and XPARKN driven from CKC in a scratch copy), too
little on its own and a change of the drawn comparator. Its row applies
the schematic change in the Cp term to the present design's terms.

In E and G the bootstrap is simulated with an ideal gate source of VIN +
DVDD while ON is high (scratch only, never in the IP). The held slope is
then −0.006 % at tt (50 fF) and +0.015 % at ss and +0.013 % at ff
(100 fF), about forty times below the transmission gate's, and the
switch adds 3.3 fF to Cp where the gate added 9.4 fF. The spread left in
G is Cp's fixed part against the MIM corners, 0.21 %, and Ct takes out
its centre. Ct is then a unit-type MIM of 4.08 µm square, so it follows
the unit across corners.

3. Plan
-------

The sizes of the plan are listed below.

.. list-table::
   :header-rows: 1
   :widths: 36 32 32

   * - Item
     - Present
     - Plan
   * - unit, cap_mim_m3_1
     - 4.85 µm, 50 fF at tt
     - 6.92 µm, 100 fF at tt
   * - banks
     - 64 32 16 8 4 2 1
     - 64 32 16 8 4 2 1
   * - Ct
     - 1.00 µm, 2.6 fF
     - 4.08 µm, 35.8 fF at tt
   * - sampler switch
     - pfet_01v8_lvt 2 x 12 µm and nfet_01v8_lvt 2 x 3 µm, L = 0.35 µm, pfet body switched
     - bootstrapped nfet_01v8_lvt 2 x 6 µm, L = 0.35 µm, no pfet and no body switching
   * - driver size, banks 64 to 1
     - 8 6 4 3 2 1 1
     - 16 12 8 6 4 2 2
   * - dummy ring
     - 52 units a side
     - 52 units a side

The predicted gain error of the plan is given below, from cdac_cp on the
plan's scratch copy (ideal boost) and the held slope of sampler_hold.
The analog error at the eight dc8 inputs is predicted as 0.94 of the gain
error at full scale (the ratio of analog_err8 to gain_err_lsb in dc8 at
ff) plus the worst bank ratio error of bank_steps, 0.05 LSB.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, plan
     - tt
     - ss
     - ff
   * - Cp term, cdac_cp
     - −0.041 %
     - −0.105 %
     - +0.107 %
   * - held slope, sampler_hold
     - −0.006 %
     - +0.015 %
     - +0.013 %
   * - gain error at full scale
     - 0.06 LSB
     - 0.12 LSB
     - 0.15 LSB
   * - analog error, worst dc8 input (predicted)
     - 0.11 LSB
     - 0.16 LSB
     - 0.19 LSB

The budgets that the plan moves are listed below, each with the run or
estimate behind it.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Budget
     - Present
     - Plan
     - Source
   * - tracking time constant at ss (15 ns)
     - 7.5 ns, spread 3.5 ns
     - 5.6 ns, spread 0.2 ns
     - sampler_tau, ideal boost
   * - held distortion at ss (1.0 mV)
     - 0.76 mV
     - see section 4
     - sample_dist
   * - DAC settling at ss (0.125 LSB)
     - 0.033 LSB
     - 0.017 LSB
     - driver_settle
   * - kT/C, differential
     - 36 µV rms
     - 25 µV rms
     - 2kT/C at 27 °C
   * - DAC and references at tt
     - 1.33 µW
     - about 2.7 µW
     - scales with the array
   * - driver logic at tt
     - 5.7 µW (with interface)
     - about 9 µW
     - gate charge scales with size
   * - arrays, two sides
     - about 12 900 µm²
     - about 23 300 µm²
     - 358 units at a 6.0 and an 8.1 µm pitch
   * - power-down leakage
     - met
     - pfet and its well leakage gone, boost node adds one junction
     - estimate

The power row stays far inside its limit (27.4 µW of 100 µW at tt) and
the macro grows by about 0.010 mm². The drivers keep their device count.
The bootstrap adds about ten MOSFETs and one MIM capacitor a sampler, and
the pfet, its body switching and its gate lift (about 40 MOSFETs a
sampler) are removed, so the whole-circuit netlist loses devices. The run
time of a whole-circuit bench is expected to stay within 5 % of today's,
since the boosted gate adds one fast node a side. This is an estimate,
to be timed on sample_dist and dc8 at ss once built, because the ideal
boost of section 2 made those runs three times as long or more.

4. Cases least sure
-------------------

The bootstrap is simulated as an ideal source. A real one (a boost
capacitor of about ten times the switch's gate load and its charge and
hold switches) loses part of its swing to the gate's parasitic, which
makes the gate drive fall with the input and brings back a held slope in
proportion to that loss. A loss of 10 % gives about 0.014 % (1.8 fF/V of
channel charge on 12.8 pF). Its nodes rise
to VIN + DVDD, up to 3.4 V at ff, so every device on them must keep each
terminal pair within DVDD, which needs its own review.

The held distortion at ss of the plan is not yet read. Runs of
sample_dist at ss and bank_steps at tt and ss on candidate G, with the
ideal boost, were stopped unfinished after 28 and 19 minutes, where the
present design takes about 9 minutes and 30 s. A constant gate drive
should lower the distortion, as sampler_tau's spread falls from 3.5 to
0.2 ns, and both are read on the built bootstrap.

The Cp term at ff differs by 0.15 % between cdac_cp and bank_steps in the
present design, and the plan is centred on cdac_cp. A centre taken from
bank_steps would raise Ct by about 9 fF. Ct is therefore set from the
built plan's bank_steps and dc8 at all three corners, in one step.

The top-plate route stays at its 20 fF estimate, although a 100 fF array
is about 1.4 times as wide. A route of 30 fF moves the ff error to about
+0.19 % and needs Ct lowered by 10 fF to centre again.

The crossings of the specification's ranges beyond the three corners (a
fast process at −40 °C, a slow one at 125 °C) are not run. The bootstrap
removes the supply from the held gain, which leaves the MIM's temperature
coefficient against Cp's as the term to check there.
