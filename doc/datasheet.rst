.. ==========================================================================
.. datasheet.rst    oleander_sar datasheet
.. ==========================================================================

oleander_sar datasheet
======================

oleander_sar is an 8-bit, 500 kS/s, fully differential SAR ADC macro on
SKY130. The input is sampled on the top plates of two binary MIM arrays
through lvt transmission gates, whose pfet well follows the input while
tracking, and the bottom plates are switched with
Vcm-based switching, so the top-plate common mode stays near 0.9 V. The
comparator is a pair of voltage-to-time converters with a NAND arbiter and
draws no static current. The controller is synthesisable SystemVerilog on
sky130_fd_sc_hd.

The comparator core is drawn, and every bench that holds it simulates its
extracted layout (capacitance only). The samplers, arrays, drivers, park
delay and interface are schematics with estimated wire loads and junction
areas. Each figure below names the run that made it and says which of the
two it comes from.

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

A comparator that has not decided by the capture edge is read as a fixed
value, and the conversion goes on.

2. Power-down and wake
----------------------

PD needs no clock. It resets the controller into tracking at once, aborts
a conversion without EOC, clears D and stops the internal clock. The
drivers then pull every bottom plate to DVSS through a slow pull-down
while the samplers still follow their inputs. The park delay (sar_park)
raises PARKD about 2 µs after PARK, which opens the samplers and then
clamps both top plates to AVSS. The table below gives the timing.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Parameter
     - ss
     - tt
     - ff
     - Unit
   * - Bottom-plate pull-down, PARK to bottom plate low
     - 463
     - 399
     - 387
     - ns
   * - Park delay, PARK to PARKD
     - 2004
     - 2029
     - 1938
     - ns
   * - Park margin, delay over pull-down
     - 4.33
     - 5.08
     - 5.00
     -
   * - PARKD release, PARK falling to PARKD falling
     - 42
     - 36
     - 34
     - ns

The figures come from ``driver_settle`` in the full run of 2026-12-24, before the sampler was changed. PARK is the
controller's reset, which is released through two flops on the clock after
PD falls. PARKD follows PARK within about 40 ns, because the park delay
empties its ramp at once, so waking needs no wait for the park delay and
the macro is tracking within four cycles. A conversion started 4 µs after
PD falls converts within 1 LSB at every corner (``wake``, CI run of 2026-12-25).

3. Electrical characteristics
-----------------------------

The table below holds the main figures at the three corners of the
sign-off configuration: tt (1.8 V, 27 °C), ss (1.62 V, −40 °C) and ff (1.98 V,
125 °C). Every figure comes from the CI run of 2026-12-25 at 21661be
(``signoff run signoff/oleander_sar.toml`` on a clean clone). The rows
marked extracted simulate the comparator's extracted layout, and so do the
whole-circuit rows (conv, dc8, wake, pd, power), while the samplers,
arrays, drivers and park delay stay schematics in every row.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - Parameter
     - ss
     - tt
     - ff
     - Unit
     - Bench
   * - Resolution
     - 8
     - 8
     - 8
     - bit
     - design
   * - Conversion rate, START held high
     - 500
     - 500
     - 500
     - kS/s
     - design
   * - Clock cycles a conversion
     - 12
     - 12
     - 12
     - cycles
     - conv
   * - Worst code error, four back-to-back conversions with full-scale steps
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
     - 0.115
     - 0.201
     - 0.304
     - LSB
     - conv
   * - Worst bank step against 2^k, array gain taken out
     - 0.030
     - 0.049
     - 0.049
     - LSB
     - bank_steps
   * - Array gain error from Cp, code 247
     - 0.15
     - 0.30
     - 0.62
     - LSB
     - cdac_cp
   * - Top-plate parasitic Cp
     - 1.12
     - 1.30
     - 1.69
     - units
     - cdac_cp
   * - Comparator decision time at 1 mV, extracted
     - 26.6
     - 18.2
     - 13.0
     - ns
     - comp_delay
   * - Comparator offset sigma, 40 samples, extracted
     -
     - 2.47
     -
     - mV
     - comp_offset
   * - Comparator noise, rms, .noise estimate, extracted
     - 0.19
     - 0.25
     - 0.35
     - mV
     - comp_noise
   * - Held-sample distortion, 0.98 V sine at 218.75 kHz
     - 0.78
     - 0.19
     - 0.08
     - mV rms
     - sample_dist
   * - Tracking time constant, worst input
     - 7.5
     - 3.7
     - 2.9
     - ns
     - sampler_tau
   * - Bank 64 settling error after 83 ns
     - 0.032
     - 0.033
     - 0.049
     - LSB
     - driver_settle
   * - Supply and reference power at 500 kS/s, transistors only
     -
     - 13.5
     -
     - µW
     - power
   * - AVDD current in power-down
     - 4.6e-5
     - 5.8e-5
     - 0.0039
     - µA
     - pd
   * - DVDD current in power-down
     - 0.26
     - 0.32
     - 27.6
     - µA
     - pd
   * - Input-pin current in power-down, 1.37 V input
     - 3.3e-6
     - 8.0e-6
     - 0.0011
     - µA
     - pd
   * - Code error 4 us after PD falls
     - 0
     - 1
     - 1
     - LSB
     - wake

The codes behind the code errors are listed below (same CI run), for
inputs at the centres of the codes named.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Bench, inputs
     - ss
     - tt
     - ff
   * - conv, 251 4 247 8
     - 252 3 248 7
     - 252 3 248 7
     - 252 3 248 7
   * - dc8, 8 40 72 104 151 183 215 247
     - 7 40 72 104 151 183 215 248
     - 7 39 72 104 151 183 216 248
     - 7 39 71 104 151 184 216 248
   * - wake, 20 128 235
     - 20 128 235
     - 19 128 236
     - 19 128 236

The codes lie outward of the ideal at both ends, because Cp shortens every
DAC step against the held input. At ff, 125 C with both supplies at
1.62 V, a crossing of the ranges, conv reads 251 3 248 6, a 2 LSB miss at
the low end from the sampler pfet's hold leakage (project row
convert_low_supply, listed).

4. Area
-------

The comparator core is drawn in 94.5 x 66.6 um, 6288 um2, with 319.5 fF of
extracted wiring, of which 137.7 fF lies between AVDD and AVSS on the rings
and rails (``signoff run signoff/sar_comparator.toml``, extracted layout).
The rest is not drawn, so its area is an estimate. The two MIM arrays hold
358 units of 4.85 um square, about 12 900 um2 at a 6 um pitch. The
samplers, drivers and park delay are allowed about 1 500 um2, a rough
figure that was not summed device by device. A Yosys synthesis of the
controller (synth and abc onto the tt Liberty of sky130_fd_sc_hd, run on
2026-12-25 outside CI) gives 1 660 um2 of cells, about 2 400 um2 when
placed at 70 % utilisation. With half as much again for wiring and guard
rings the macro needs about 0.035 mm2. The layout of the comparator is
shown below (doc/plots/sar_comparator_layout.png, made by
layout/sar_comparator_png.py).

.. image:: plots/sar_comparator_layout.png
   :width: 100%

5. Supplies
-----------

AVDD feeds the comparator alone. The controller, the drivers' gate logic,
the park delay and the interface buffers sit on DVDD, and the DAC draws
its charge from VREFP, VREFN and VCM. The macro has no feedback amplifier
and no self-biased circuit, so it has no loop stability or start-up to
show.
