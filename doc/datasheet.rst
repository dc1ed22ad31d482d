.. ==========================================================================
.. datasheet.rst    oleander_sar datasheet
.. ==========================================================================

oleander_sar datasheet
======================

oleander_sar is an 8-bit, 500 kS/s, fully differential SAR ADC macro on
SKY130. The input is sampled on the top plates of two binary MIM arrays
of 100 fF units through lvt transmission gates, whose pfet well follows the input while
tracking and whose pfet gate is lifted above DVDD while holding. The
bottom plates are switched with Vcm-based switching, so the top-plate
common mode stays near 0.9 V. The comparator is a pair of
voltage-to-time converters with a NAND arbiter and draws no static
current. The controller is synthesisable SystemVerilog on
sky130_fd_sc_hd, routed by the kit's stock OpenROAD flow.

The comparator core is drawn, and every bench that holds it simulates its
extracted layout (capacitance only). The samplers, arrays, drivers, park
delay and interface are schematics with estimated wire loads and junction
areas. Unless a figure says otherwise it comes from the CI run of
2026-12-26 at 3dc45e7 (``.ci/run`` on a clean clone of main, which runs
``signoff run signoff/oleander_sar.toml``), and each table says whether it
comes from the transistors, the model or the routed controller. The
corners are tt (1.8 V, 27 °C), ss (1.62 V, −40 °C) and ff (1.98 V,
125 °C).

1. Conversion
-------------

A conversion takes twelve cycles of the 6 MHz clock. START is sampled at
the rising edge that opens cycle 0, the input is sampled at the falling
edge of cycle 2, and cycles 3 to 10 each decide one bit, MSB first. At the
edge that closes cycle 11 D[7:0] is loaded and EOC is high for one cycle.
With START held high the next conversion follows at once, which gives
500 kS/s. The output code is offset binary, and one LSB is
(VREFP − VREFN)/128 = 7.81 mV of differential input, so the range is
±1 V differential.

Each input drives the top plate of its array, about 12.8 pF at tt and
14.6 pF at ss. That is 127 units of 100.0 and 114.5 fF (Array sizing for
the gain error, section 1), Ct and the Cp of section 4. Between
back-to-back conversions the input tracks for 3.5 cycles, from the rising
edge that opens cycle 11 to the falling edge of cycle 2 (583 ns at 6 MHz).
Every transistor testbench behind this datasheet drives VINP, VINN, VREFP,
VREFN and VCM through 100 Ω with no decoupling.

The comparator is also clocked in the second half of cycle 1, and that
decision is dropped. It empties the comparator's source nodes 83 ns before
the input is sampled, so that they do not carry an input level from
earlier in tracking into the MSB decision. A comparator that has not
decided by the capture edge is read as a fixed value, and the conversion
goes on.

The clock may run from 500 kHz to 6 MHz, so the sample rate is 41.7 to
500 kS/s. Every row of the specification is run at 6 MHz. At slower clocks
the held sample must last longer, and the sampler's gate lift holds it for
a 500 kHz conversion. The figures at the slow end are listed below, at
ff, 125 °C with both supplies at 1.62 V (transistors). The slow_clock
figure at 500 kHz comes from the CI run at 3dc45e7 on the 100 fF array.
The others come from ``signoff sim`` runs at b4fbe75 on the 50 fF array
with the same gate lift. Below 500 kHz the held sample drifts.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Change of analog error against 6 MHz
     - 500 kHz
     - 250 kHz
   * - slow_clock, three inputs near the ends (hold_leak row, at most 0.25 LSB)
     - 0.159 LSB
     - 0.61 LSB
   * - dc8, eight inputs
     - 0.092 LSB
     - not run

The top plates of the second conversion of the conv testbench at tt are
shown below (doc/plots/conversion_top_plates.png, transistors).

.. image:: plots/conversion_top_plates.png
   :width: 80%

2. Power-down and wake
----------------------

PD needs no clock. It resets the controller into tracking at once, aborts
a conversion without EOC, clears D and stops the internal clock. The
drivers then pull every bottom plate to DVSS through a slow pull-down
while the samplers still follow their inputs. The park delay (sar_park)
raises PARKD about 2 µs after PARK, which opens the samplers and then
clamps both top plates to AVSS. The table below gives the timing
(``driver_settle``, transistors).

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Parameter
     - ss
     - tt
     - ff
     - Unit
   * - Bottom-plate pull-down, PARK to bottom plate low
     - 407
     - 380
     - 393
     - ns
   * - Park delay, PARK to PARKD
     - 2007
     - 2031
     - 2076
     - ns
   * - Park margin, delay over pull-down
     - 4.93
     - 5.34
     - 5.29
     - 
   * - PARKD release, PARK falling to PARKD falling
     - 15.9
     - 14.8
     - 15.3
     - ns

The wake-up time from PD falling to the first valid code is set by the
controller. PARK is released through two flops at the second rising clock
edge after PD falls, within 333 ns, and PARKD follows within the release
time above, so the samplers track at once. START is accepted from the
third rising edge, and D is valid at the EOC of that conversion, twelve
cycles later, about 2.5 µs after PD falls. That START was run on the
controller's testbench around the model alone. On the transistors the wake
testbench starts its conversions 4 µs after PD falls, and the first code
is valid at its EOC, about 6.0 µs after PD falls, within the code errors
of section 4 (``wake``).

Hold PD high while the supplies come up. The controller has no power-on
reset, and after a power-up with PD low the first conversion is wrong from
some flop states.

3. Specification
----------------

The table below gives every row of the specification with its worst
figure over the corners at which it runs and its margin to the limit.
Rows marked model come from the real-number model, rows marked flow from
the routed controller, and every other row from the transistors.

.. list-table::
   :header-rows: 1
   :widths: 20 14 12 16 12 26

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
     - Source
   * - convert_typ
     - ≤ 1 LSB
     - 1
     - tt
     - 0
     - transistors
   * - convert
     - ≤ 1 LSB
     - 1
     - every corner
     - 0
     - transistors
   * - cycles
     - 12 cycles
     - 12
     - every corner
     - exact
     - transistors
   * - dc_codes
     - ≤ 1 LSB
     - 1
     - every corner
     - 0
     - transistors
   * - comp_delay
     - ≤ 60 ns
     - 26.6
     - ss, −40 °C
     - 33.4 ns
     - extracted comparator
   * - comp_offset
     - σ ≤ 4 mV
     - 2.47
     - tt, 40 samples
     - 1.53 mV
     - extracted comparator
   * - wake
     - ≤ 1 LSB
     - 1
     - every corner
     - 0
     - transistors
   * - pd_current
     - ≤ 1 µA
     - 0.0039
     - ff
     - 0.996 µA
     - transistors
   * - power
     - ≤ 100 µW
     - 30.9
     - tt
     - 69.1 µW
     - transistors and routed controller
   * - sndr
     - ≥ 47 dB
     - 48.96
     - ss
     - 1.96 dB
     - model
   * - model_agree
     - ≤ 1 LSB
     - 1
     - ss
     - 0
     - model and transistors
   * - dnl (stretch)
     - ≤ 0.5 LSB
     - 0.123
     - ff
     - 0.377 LSB
     - model
   * - comp_noise (stretch)
     - ≤ 1 mV
     - 0.353
     - ff
     - 0.647 mV
     - extracted comparator, .noise
   * - logic_bench
     - 0 failures
     - 0
     - no corner
     - 
     - controller testbench
   * - logic_reset
     - 0 failures
     - 0
     - no corner
     - 
     - Icarus reset test
   * - flow_setup
     - ≥ 0 ns
     - 9.917
     - slow
     - 9.917 ns
     - routed controller
   * - flow_hold
     - ≥ 0 ns
     - 0.225
     - fast
     - 0.225 ns
     - routed controller
   * - flow_violations
     - 0
     - 0
     - routed
     - 
     - routed controller

The project adds the rows below to the specification's. The stretch rows
are design targets, printed and gating nothing.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 10 10 10 28

   * - Row
     - Limit
     - ss
     - tt
     - ff
     - Status
     - Source
   * - bit_steps
     - ≤ 0.25 LSB
     - 0.139
     - 0.101
     - 0.0553
     - met
     - transistors
   * - convert_low_supply
     - ≤ 1 LSB
     - –
     - –
     - 1
     - met
     - transistors, ff at 1.62 V
   * - analog_error
     - ≤ 0.5 LSB
     - 0.129
     - 0.477
     - 0.764
     - missed at ff, listed
     - transistors
   * - gain_error
     - ≤ 0.25 LSB
     - 0.166
     - 0.532
     - 0.826
     - missed at tt and ff, listed
     - transistors
   * - hold_leak
     - ≤ 0.25 LSB
     - –
     - –
     - 0.159
     - met
     - transistors, ff at 1.62 V, 500 kHz
   * - bank_steps
     - ≤ 0.25 LSB
     - 0.0165
     - 0.0283
     - 0.0261
     - met
     - transistors
   * - pd_input_current
     - ≤ 0.1 µA
     - 3.1e-06
     - 1.3e-05
     - 0.0022
     - met
     - transistors
   * - pd_rails
     - ≤ 50 mV
     - 0.098
     - 0.171
     - 0.189
     - met
     - transistors
   * - sample_dist
     - ≤ 1.0 mV
     - 0.789
     - 0.183
     - 0.0809
     - met
     - transistors
   * - sampler_tau (stretch)
     - ≤ 15 ns
     - 8.68
     - 5.03
     - 4.14
     - met
     - transistors
   * - top_parasitic (stretch)
     - ≤ 1 unit
     - 0.705
     - 0.813
     - 1.03
     - missed at ff
     - transistors
   * - dac_settle (stretch)
     - ≤ 0.125 LSB
     - 0.0166
     - 0.0192
     - 0.0233
     - met
     - transistors
   * - pd_dvdd_current (stretch)
     - ≤ 1 µA
     - 0.261
     - 0.286
     - 0.559
     - met
     - transistors
   * - comp_delay_typ (stretch)
     - ≤ 40 ns
     - 26.6
     - 18.2
     - 13
     - met
     - extracted comparator
   * - comp_memory (stretch)
     - ≤ 0.25 LSB
     - 0.0241
     - 0.11
     - 0.213
     - met
     - extracted comparator
   * - sndr_tt
     - ≥ 47 dB
     - –
     - 49.32
     - –
     - met
     - model

4. Electrical characteristics
-----------------------------

The table below holds the figures behind the rows at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - Parameter
     - ss
     - tt
     - ff
     - Unit
     - Bench
   * - Worst code error, six back-to-back conversions
     - 1
     - 1
     - 1
     - LSB
     - conv
   * - Worst code error, eight DC inputs
     - 1
     - 1
     - 1
     - LSB
     - dc8
   * - Worst DAC step error in a conversion
     - 0.139
     - 0.101
     - 0.0553
     - LSB
     - conv
   * - Worst bank step against 2^k, array gain taken out
     - 0.0165
     - 0.0283
     - 0.0261
     - LSB
     - bank_steps
   * - Array gain error from Cp, code 247
     - −0.253
     - −0.159
     - 0.0194
     - LSB
     - cdac_cp
   * - Top-plate parasitic Cp
     - 0.705
     - 0.813
     - 1.03
     - units
     - cdac_cp
   * - Comparator decision time at 1 mV, extracted
     - 26.6
     - 18.2
     - 13
     - ns
     - comp_delay
   * - Comparator decision time at 0.1 mV, with the DAC load
     - 35.2
     - 18.6
     - 13.2
     - ns
     - model bench block run
   * - Comparator offset sigma, 40 samples, extracted
     - 
     - 2.47
     - 
     - mV
     - comp_offset
   * - Comparator noise, rms, .noise estimate, extracted
     - 0.187
     - 0.254
     - 0.353
     - mV
     - comp_noise
   * - Comparator threshold shift after a residue, extracted
     - 0.0241
     - 0.11
     - 0.213
     - LSB
     - comp_memory
   * - Held-sample distortion, 0.98 V sine at 218.75 kHz
     - 0.789
     - 0.183
     - 0.0809
     - mV rms
     - sample_dist
   * - Tracking time constant, worst input
     - 8.68
     - 5.03
     - 4.14
     - ns
     - sampler_tau
   * - Bank 64 settling error after 83 ns
     - 0.0166
     - 0.0192
     - 0.0233
     - LSB
     - driver_settle
   * - Code error 4 µs after PD falls
     - 1
     - 1
     - 1
     - LSB
     - wake

The codes behind the code errors are listed below. Every input sits
0.1 LSB inside a code edge (for example 247.9 LSB for code 247), at the
edge that a gain above one crosses first in conv and wake and at
alternate edges in dc8. In the last two conv conversions the input steps
250 ns before it is sampled, from code 251 to code 130 and from code 4 to
code 125.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Bench, inputs
     - ss
     - tt
     - ff
   * - conv, 251 4 247 8 130 125
     - 252 3 248 7 130 125
     - 252 3 248 7 130 125
     - 252 3 248 7 130 125
   * - conv at 1.62 V, same inputs
     - 
     - 
     - 252 3 248 7 130 125
   * - dc8, 8 40 72 104 151 183 215 247
     - 7 40 71 104 151 184 215 248
     - 7 40 71 104 151 184 215 248
     - 7 40 71 104 151 184 215 248
   * - wake, 20 128 235
     - 19 128 236
     - 19 128 236
     - 19 128 236

The codes lie outward of the ideal at both ends, because the samplers'
channel charge raises the held input by 0.3 to 0.7 % against the DAC's
steps (Array sizing for the gain error, section 2). The analog error of
each dc8 input, read from the top-plate residue before the last decision,
is listed below (CI run at 3dc45e7, transistors). It leaves out the
comparator's own offset.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - ss
     - tt
     - ff
   * - analog error, inputs 8.1 and 247.9, LSB
     - −0.129, 0.128
     - −0.477, 0.477
     - −0.764, 0.764
   * - gain error at full scale, LSB
     - 0.166
     - 0.532
     - 0.826

5. Model
--------

The real-number model (model/sar_model.sv) runs the controller with
samplers, arrays and comparator written as their equations, each
parameter taken from a block run at the same corner. The model records
describe it in full. The table below gives its figures from the model
bench.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Figure
     - ss
     - tt
     - ff
     - Unit
   * - SNDR near Nyquist, −0.5 dBFS
     - 48.96
     - 49.32
     - 49.40
     - dB
   * - Agreement with the transistors, eight DC inputs
     - 1
     - 0
     - 0
     - LSB
   * - DNL, code density
     - 0.0848
     - 0.104
     - 0.123
     - LSB
   * - INL, code density
     - 0.107
     - 0.132
     - 0.112
     - LSB
   * - Comparator offset, nominal devices
     - 0
     - 0.1
     - 0.1
     - mV
   * - Held error spread over 0.4 to 1.4 V, one side
     - 2.99
     - 5.15
     - 6.46
     - mV
   * - Tracking time constant, worst
     - 8.68
     - 5.03
     - 4.14
     - ns

From the code density at tt the model's offset is +0.03 LSB, and
the span between its first and last transitions is 0.38 % shorter than
the ideal one, so the codes lie outward of the ideal at both ends as on the
transistors. The transfer, DNL and INL at tt, the spectrum at the worst
corner and the comparator's decision time against input are shown below
(doc/plots/model_linearity.png, model_spectrum.png and
comparator_decision_time.png, made by doc/plots/datasheet_plots.py from
the CI run).

.. image:: plots/model_linearity.png
   :width: 100%

.. image:: plots/model_spectrum.png
   :width: 80%

.. image:: plots/comparator_decision_time.png
   :width: 80%

6. Controller
-------------

sar_ctrl is routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd
and timed by OpenSTA at the slow (ss, −40 °C, 1.60 V) and fast (ff,
−40 °C, 1.95 V) Liberty corners with a 5 % derate. Each bit's decision
flops and the output register have their own clock gate
(sky130_fd_sc_hd__dlclkp), and the clock tree is built on the main gated
clock only. The table below gives the figures of the routed controller.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Unit
   * - Setup slack, slow corner
     - 9.917
     - ns
   * - Setup slack, fast corner
     - 9.939
     - ns
   * - Hold slack, slow corner
     - 0.358
     - ns
   * - Hold slack, fast corner
     - 0.225
     - ns
   * - Routing DRC and antenna violations
     - 0
     - 
   * - Power at 500 kS/s, tt, OpenSTA
     - 12.59
     - µW
   * - Instances, taps included
     - 197
     - 
   * - Standard-cell area
     - 1899
     - µm²

7. Power
--------

The table below gives the power at 500 kS/s at tt, from back-to-back
conversions of the power testbench (transistors) and the routed
controller's OpenSTA power with the VCD of eight back-to-back conversions.

.. list-table::
   :header-rows: 1
   :widths: 46 20 34

   * - Part
     - Power
     - Source
   * - AVDD, comparator
     - 7.75 µW
     - transistors
   * - DVDD, driver logic, park delay, interface
     - 7.87 µW
     - transistors
   * - VREFP, VREFN and VCM, DAC
     - 2.66 µW
     - transistors
   * - DVDD, controller
     - 12.59 µW
     - routed controller, OpenSTA
   * - Total
     - 30.88 µW
     - power row, limit 100 µW

The current of each pin in power-down is given below, the mean over the
last microsecond of the pd testbench with a 1.37 V input (transistors).
The controller runs in Verilator there and adds nothing. OpenSTA on the
routed controller with the kit's ff_100C_1v95 Liberty gives a further
1.6 µA of DVDD leakage at 100 °C (scratch run, 2026-12-25), and the kit
has no Liberty at 125 °C.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Pin
     - ss
     - tt
     - ff
     - Unit
   * - AVDD
     - 4.6e-05
     - 5.6e-05
     - 0.0039
     - µA
   * - DVDD
     - 0.261
     - 0.286
     - 0.559
     - µA
   * - VREFP
     - 2.3e-06
     - 5.7e-06
     - 0.00041
     - µA
   * - VREFN
     - 4.8e-06
     - 9.1e-06
     - 0.0021
     - µA
   * - VCM
     - 2.9e-06
     - 0.00024
     - 0.0483
     - µA
   * - VINP, 1.37 V
     - 3.1e-06
     - 1.3e-05
     - 0.0022
     - µA

8. Area
-------

The comparator core is drawn in 94.5 x 66.6 µm, 6288 µm², with 319.5 fF of
extracted wiring, of which 137.7 fF lies between AVDD and AVSS on the rings
and rails (``signoff run signoff/sar_comparator.toml``, extracted layout).
The routed controller is 66.5 µm square (4420 µm² of die) with 1899 µm² of cells. The rest is
not drawn, so its area is an estimate. The two MIM arrays hold 358 units
of 6.92 µm square, about 23 500 µm² at an 8.1 µm pitch. The samplers,
drivers and park delay, whose switches doubled with the array, are
allowed about 3 000 µm², a rough figure that was not summed device by
device. With half as much again for wiring and guard rings the macro
needs about 0.056 mm². The comparator layout
is shown below (doc/plots/sar_comparator_layout.png, made by
layout/sar_comparator_png.py).

.. image:: plots/sar_comparator_layout.png
   :width: 100%

9. Supplies
-----------

AVDD feeds the comparator alone. The controller, the drivers' gate logic,
the park delay and the interface buffers sit on DVDD, and the DAC draws
its charge from VREFP, VREFN and VCM. Every logic pfet that is off in
power-down is high-Vt, as in the kit's standard cells. No block holds a
feedback amplifier or a self-biased stage, so no loop stability or
start-up row applies.

While holding, the sampler lifts its gate node above DVDD, so the oxide
of the gate capacitor on that node carries DVDD plus the lift. The lift
is 0.36 V at ss, −40 °C, 1.62 V (a scratch copy of the conv testbench at
527e22d, transistors). On the 50 fF array, whose gate-lift devices were
half as wide, it was 0.31 V at ss, −40 °C, 1.98 V, which puts 2.29 V
across that oxide, and 0.21 V at ff, 125 °C at either supply (a scratch
testbench of the samplers at b4fbe75, transistors). Those corners were
not run again on the 100 fF array.
