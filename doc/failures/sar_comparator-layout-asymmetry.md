# sar_comparator: the first layout decided the wrong way at 1 mV

The first placement put every device in one left-to-right order, the P
converter, the input pair, the N converter and then the logic, with one
channel track for each net. The ramp capacitors sat at the right end and
the resistor risers at the left end. It was clean in DRC and matched in LVS,
but in the signoff run of sar_comparator at tt, on the extracted layout, OUTN
rose at +1 mV and at -1 mV alike.

The extraction showed why. The wiring on RAMPN came to 27.5 fF against
28.2 fF on RAMPP, and the source and tail nodes differed by 3 to 5 fF (SRCP
17.1 fF, SRCN 21.7 fF). Together they gave an input offset of more than
1 mV, since neither sign of the bench's 1 mV input could turn the decision.

The layout is now a mirror image about a vertical axis. The N half is drawn
from the P half with every net exchanged for its twin, the input pair is
split into four fingers a side in the order A B B A B A A B, and the
resistor segments are stacked in the same order with the P chain starting
at a left head and the N chain at a right one. The two capacitors and all
risers sit at mirrored places, and the risers start at one height. A net
pair that must cross the axis (INP and INN, SRCP and SRCN, RAMPP and RAMPN,
GATEP and GATEN) runs on two tracks that swap at the axis, so both nets see
the same neighbours. The pairs now agree within 0.05 fF (RAMPP 20.89 fF,
RAMPN 20.84 fF), and comp_delay decides at 18.2 ns at tt with both signs
correct and 0.03 ns apart (signoff run of sar_comparator, extracted
layout).
