# sar_ctrl: non-blocking assignment in the clock-gate latch

The first version of the clock gate's latch used a non-blocking assignment in
`always_latch`. Verilator's lint (`--lint-only -Wall`) stopped on COMBDLY,
because it runs such an assignment as a blocking one in a combinational
process. The latch now uses a blocking assignment, which Verilator and Icarus
both accept without a warning.
