# sar_ctrl: path of the co-simulation library

The d_cosim model finds the controller library at
`$ROOT/build/cosim/sar_ctrl_cosim.so`, where signoff writes the project root
in place of `$ROOT`. Plain ngspice keeps the text, and dlopen then fails. That
failure prints only "Cannot open shared library" and leaves every controller
output at 0, so the run goes on without an error.

Two ways of giving a hand run its own path failed in trial decks. A string
parameter (`simulation={library}`, changed by alterparam and reset) works, but
ngspice lowers the case of a string parameter, so a root with capitals in its
path was not found. A `.if` on a parameter chose the path correctly in a trial
deck without the kit's models, but any `.if` in a deck that loads the kit's models gave
"Undefined parameter [rrdl]" and similar for the kit's own parameters.

The path therefore stays written out in the model line, where ngspice keeps its
case, and a hand run replaces `$ROOT` in a copy of analog/sar_ctrl_cosim.spice.
Under signoff a missing library is reported as an error by the d_cosim message,
and the smoke deck counts an EOC that never came as a code error.
