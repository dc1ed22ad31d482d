# conv and dc8: whole-circuit runs past the tool's time-out

In the first full signoff run, with eight runs in parallel on eight cores,
conv at tt and ss and dc8 at ss and ff were stopped at the tool's
30-minute time-out, so convert_typ, convert, cycles, bit_steps and
dc_codes had no figure. conv at ff and dc8 at tt finished in 29 minutes.
The same conv decks at tt and ss, run with two ngspice runs on the machine,
took 16.9 and 17.9 CPU-minutes. The tt run solved 6442 equations at
24 018 time points, of which 6292 were rejected, and spent two thirds of
its time loading the device models. Eight runs at once slow each run by
about two.

conv and dc8 now carry a 90-minute time-out and wake and power one of
60 minutes in the sign-off configuration. The runs were not shortened,
because every locked row needs its conversions at each corner. The CI
time misses its 30-minute aim and stays listed.
