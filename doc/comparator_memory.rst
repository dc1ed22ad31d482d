.. ==========================================================================
.. comparator_memory.rst    comparator threshold after a SAR residue
.. ==========================================================================

Comparator memory
=================

In the SAR every decision near threshold follows a decision on a large
input. Before the decision of D[k] (k = 6 down to 0) the comparator has
just seen the previous residue, about 2^k LSB of either sign, because a
non-redundant search halves its step each cycle. The threshold must not
depend on that previous input by more than 0.25 LSB, the share of the error
budget that the DAC steps also have (stretch row comp_memory). Every figure
below simulates the comparator core from its extracted layout (capacitance
only).

1. Design
---------

Each converter of sar_comparator is an lvt input nfet with a degeneration
chain of four res_high_po segments and a tail nfet switched by CKC. At the
end of an evaluation the ramp has run down and the source node sits near
0 V. When CKC falls the tail turns off and the ramp is restored to AVDD,
so the input nfet works as a source follower and charges its source node
toward the input less a threshold. The node can rise but never fall until
the next evaluation.

The DAC moves the top plates as CKC falls, while the source nodes are still
charging, so each node mostly follows the new residue. The part of the
previous input that the node has already reached stays on it. The side
that was higher then starts the next evaluation with less gate-source
voltage and ramps more slowly, so the threshold moves toward the previous
input. The memory therefore depends on the DAC settling faster than the
source nodes recharge. The comparator has no reset of the chain.

2. Method
---------

The testbench comp_memory has the supplies, the 6 MHz clock, the 6.4 pF
top-plate loads behind 100 Ω and the buffer loads of comp_offset, and runs
the extracted comparator through the sign-off netlist. It runs fifteen
binary searches in one transient. Each level of a search takes two
cycles: the first holds the level plus a residue X, the second holds the
level alone and is read. Search 0 has X = 0 and gives the settled
threshold, and the other fourteen use X = ±64, ±32, ±16, ±8, ±4, ±2 and
±1 LSB. Each search starts at 0 V, moves by 32 mV first and half as far
after each read, spans ±64 mV and ends within 0.0625 mV. The shift is each
search's threshold less the settled one, and the bench prints the worst
magnitude as memory_mv and memory_lsb.

The residue starts to fall with the clock's falling edge and settles with
a 3.5 ns time constant. This matches the MSB step of the whole circuit at
ss, the slowest of the three corners, and is slower than the DAC at tt and
ff. The table below compares the two. The whole-circuit figures come from
one conversion at code 192 of the dc8 deck at each corner (scratch runs on
2026-12-25, comparator extracted, the rest schematic), and the bench's from
a short run of the comp_memory deck.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 16 12

   * - Time after CKC falls
     - ss
     - tt
     - ff
     - comp_memory
     - Unit
   * - MSB step 63 % done
     - 3.7
     - 2.9
     - 2.1
     - 3.9
     - ns
   * - MSB step 90 % done
     - 8.7
     - 6.1
     - 4.3
     - 8.5
     - ns

A run fails with no figure if a measure fails, a level or a residue is not
reached, both outputs rise, a low read lies above a high read, or a search
finds no transition inside its range. Copies of the deck with +80 mV and
with −80 mV in series with INP (threshold outside the range) printed errors
and no figure.

The LSB at the comparator input is the DAC unit step on the top plates,
(VREFP − VREFN)·Cu/(C + Cp), where C holds the 127 bank units and Ct. The
bench takes 1 V/128.31 = 7.794 mV, the tt figure, which is within 0.3 % of
the other two corners. The table below gives the top-plate figures from
``signoff sim signoff/oleander_sar.toml cdac_cp --corner tt,ss,ff -j 1``
(2026-12-25, comparator extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - ss
     - tt
     - ff
     - Unit
   * - Cp at 0.9 V
     - 1.101
     - 1.263
     - 1.612
     - units
   * - Top-plate total, C + Cp
     - 128.16
     - 128.31
     - 128.66
     - units
   * - Attenuation C/(C + Cp)
     - 0.991
     - 0.990
     - 0.987
     -
   * - LSB at the top plates
     - 7.803
     - 7.794
     - 7.772
     - mV

3. Results
----------

The table below gives the threshold shift after each previous input, from
``signoff sim signoff/oleander_sar.toml comp_memory --corner C -j 1`` with
C = ss, tt and ff, run on 2026-12-25 with the comparator extracted. A
positive shift raises the threshold. Each threshold is found within
0.0625 mV, so a shift is known within 0.125 mV (0.016 LSB).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Previous input
     - ss, mV
     - tt, mV
     - ff, mV
   * - +64 LSB
     - −0.125
     - 0.813
     - 1.634
   * - −64 LSB
     - 0.188
     - −0.860
     - −1.663
   * - +32 LSB
     - 0
     - 0.375
     - 0.801
   * - −32 LSB
     - 0.063
     - −0.423
     - −0.790
   * - +16 LSB
     - 0
     - 0.188
     - 0.375
   * - −16 LSB
     - 0.062
     - −0.235
     - −0.403
   * - +8 LSB
     - 0
     - 0.063
     - 0.193
   * - −8 LSB
     - 0
     - −0.114
     - −0.228
   * - +4 LSB
     - 0
     - 0.062
     - 0.130
   * - −4 LSB
     - 0
     - −0.059
     - −0.107
   * - +2 LSB
     - 0
     - 0
     - 0.059
   * - −2 LSB
     - 0
     - −0.059
     - −0.053
   * - +1 LSB
     - 0
     - 0
     - 0.005
   * - −1 LSB
     - 0
     - −0.059
     - −0.053
   * - Settled threshold
     - 0.031
     - 0.086
     - 0.080
   * - memory_mv
     - 0.188
     - 0.860
     - 1.663
   * - memory_lsb
     - 0.024
     - 0.110
     - 0.213

The worst shift follows the MSB decision and is met at every corner, with
the least margin at ff, where the source nodes recharge fastest. The shift
grows about in proportion to the previous input at tt and ff, and at ss
every shift lies within 0.19 mV, three steps of the search's resolution.
A run takes 81 to 86 CPU-seconds at each corner, with other simulations on
the machine.

With the residue settling as the whole circuit's own DAC at the same
corner (time constants of 2.5 ns at tt and 1.7 ns at ff in copies of the
deck, scratch runs on 2026-12-25) the worst shift is 0.360 mV (0.046 LSB)
at tt and 0.350 mV (0.045 LSB) at ff, so the bench figures hold for a DAC
as slow as at ss. A slower DAC, from a larger unit or from a reference
source with more impedance than the bench's 100 Ω, raises the shift. With
the residue leaving 7 ns after the clock edge the first version of the deck
read 2.37 LSB at tt and 2.79 LSB at ff (failure note "comp_memory: a late
residue gave a false 2.4 LSB memory").

4. Effect on the conversion
---------------------------

A shift after the MSB decision moves the inputs next to codes 64 and 192.
A scratch run of the dc8 deck at tt with the inputs at the centres of codes
62, 63, 160, 161, 192, 193, 194 and 191 (``signoff sim
signoff/oleander_sar.toml dc8 --corner tt -j 1`` with the stimulus file
changed and then restored, 2026-12-25, whole circuit, comparator extracted)
read 61, 62, 160, 161, 193, 194, 195 and 192. The errors are one code
outward, as in the datasheet's dc8 run, and none lies toward the decision
boundary of D6 or D5.

5. Input moving during tracking
-------------------------------

The same source nodes also hold the highest input level reached while the
macro tracks, because CKC stays low from the bit 0 decision of one
conversion to the MSB decision of the next. An input that falls during
tracking, as a full-scale sine near Nyquist does, therefore moves the MSB
threshold. In scratch runs of the dc8 deck at tt with a 249.5 kHz sine at
−0.5 dBFS, a sample held 2.79 LSB above mid-scale on the falling slope read
127 against 130, and the mirror on the rising slope read 128 against 125.
Samples held 5.81 and 8.83 LSB above mid-scale read correctly, so the MSB
threshold moved by between 2.8 and 5.8 LSB. comp_memory does not cover this
case, which is recorded in the failure note "sar_comparator: an input
falling during tracking moves the MSB threshold".

The controller now clocks the comparator once more in the second half of
cycle 1 and drops that decision, so both source nodes are emptied 83 ns
before TRK falls and recharge while the samplers still drive the top
plates. The conv testbench steps its input 250 ns before sampling, from
code 251 to 130 and from code 4 to 125, and reads 130 and 125 at every
corner, where the controller without the extra evaluation read 127 and 128
at tt. An input that falls within the last 83 ns before sampling can still
leave a level on a source node.

The sine record in section 6 of "oleander_sar real-number model" holds
one sample 1.6 LSB above mid-scale on the falling slope of a full-scale
sine near Nyquist, whose input falls by 15.3 LSB in the last 83 ns before
TRK falls. Its held difference is larger than the input, because the top
plates lag a falling input. The table below gives that sample from `make
sine CORNER=C` (whole circuit, comparator extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss
     - tt
     - ff
   * - top-plate difference at the MSB clock, LSB
     - 2.442
     - 1.929
     - 1.813
   * - code read (ideal 129)
     - 130
     - 129
     - 129
   * - decisions against the top-plate difference, whole record
     - 0
     - 0
     - 0

The falling input does leave a level on the source node. At tt SRCP
stood at 0.536 V and SRCN at 0.504 V just before the MSB clock, 32 mV
apart for a held input difference of 11 mV, where the rising sample
before it held 79 mV and had them 44 mV apart. About 25 mV of the earlier
input therefore stayed on SRCP (ss: SRCP 0.457 V and SRCN 0.423 V, ff:
SRCP 0.640 V and SRCN 0.608 V).
The MSB decision still went with the held difference at every corner,
so the level moves the MSB threshold by less than 2.4 LSB. The bound is
that of one sample and lies well above the 0.25 LSB of the comp_memory
row, so the case stays open.
