.. ==========================================================================
.. datasheet.rst    oleander_sar datasheet, first cut
.. ==========================================================================

oleander_sar datasheet
======================

oleander_sar is an 8-bit, 500 kS/s, fully differential SAR ADC macro on
SKY130. The input is sampled on the top plates of two binary MIM arrays
through lvt transmission gates, and the bottom plates are switched with
Vcm-based switching, so the top-plate common mode stays near 0.9 V. The
comparator is a pair of voltage-to-time converters with a NAND arbiter and
draws no static current. The controller is synthesisable SystemVerilog on
sky130_fd_sc_hd.

Every figure in this datasheet comes from the schematic, with estimated
wire loads and junction areas, and names the run that made it. Nothing is
drawn yet.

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

The figures come from ``driver_settle`` in the full run. PARK is the
controller's reset, which is released through two flops on the clock after
PD falls. PARKD follows PARK within about 40 ns, because the park delay
empties its ramp at once, so waking needs no wait for the park delay and
the macro is tracking within four cycles. A conversion started 4 µs after
PD falls converts within 1 LSB at every corner (``wake``, full run).

3. Electrical characteristics
-----------------------------

The table below holds the main figures at the three corners of the
sign-off configuration: tt (1.8 V, 27 °C), ss (1.62 V, −40 °C) and ff (1.98 V,
125 °C). "Full run" is ``signoff run signoff/oleander_sar.toml -j 8`` of
2026-12-24. conv at ss and tt and dc8 at ss and ff, which the full run
stopped at its time-out, come from the same decks run on their own, as
section 3 of the oleander_sar overview gives. All figures are from the
schematic.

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
   * - Worst code error, eight back-to-back conversions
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
   * - Worst DAC step error
     - 0.25
     - 0.38
     - 0.60
     - LSB
     - conv
   * - Comparator decision time at 1 mV
     - 21.5
     - 14.9
     - 10.7
     - ns
     - comp_delay
   * - Comparator offset sigma, 40 samples
     -
     - 2.55
     -
     - mV
     - comp_offset
   * - Comparator noise, rms, .noise estimate
     - 0.21
     - 0.31
     - 0.46
     - mV
     - comp_noise
   * - Tracking time constant, worst input
     - 12.9
     - 4.8
     - 3.4
     - ns
     - sampler_tau
   * - Top-plate parasitic Cp
     - 1.55
     - 1.85
     - 2.17
     - units
     - cdac_cp
   * - Supply power at 500 kS/s, transistors only
     -
     - 11.3
     -
     - µW
     - power
   * - AVDD current in power-down
     - 2.8e-5
     - 3.8e-5
     - 0.0036
     - µA
     - pd
   * - DVDD current in power-down
     - 0.26
     - 0.31
     - 26.4
     - µA
     - pd
   * - Input-pin current in power-down
     - 2.7e-6
     - 7.1e-6
     - 0.0011
     - µA
     - pd
   * - Code error 4 us after PD falls
     - 0
     - 1
     - 1
     - LSB
     - wake

4. Area
-------

Nothing is drawn, so the area is an estimate. The two MIM arrays hold 358
units of 4.85 µm square, about 12 900 µm² at a 6 µm pitch. The comparator
needs about 2 500 µm² (two 75 fF ramp capacitors and 1 370 µm² of
res_high_po), and the samplers, drivers and park delay are allowed about
1 500 µm², a rough figure that was not summed device by device. A Yosys
synthesis of the controller (synth and abc onto the tt Liberty of
sky130_fd_sc_hd, run on 2026-12-25 outside CI) gives
1 660 µm² of cells, about 2 400 µm² when placed at 70 % utilisation. With
half as much again for wiring and guard rings the macro needs about
0.03 mm².

5. Supplies
-----------

AVDD feeds the comparator alone. The controller, the drivers' gate logic,
the park delay and the interface buffers sit on DVDD, and the DAC draws
its charge from VREFP, VREFN and VCM. The macro has no feedback amplifier
and no self-biased circuit, so it has no loop stability or start-up to
show.
