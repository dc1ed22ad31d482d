# sar_ctrl: vlnggen output name and exit status

ngspice's vlnggen script names the shared library after the first argument
that ends in `.v`. With the SystemVerilog sources of the controller it found
none and wrote a hidden file `.so` beside an object folder `_obj_dir`, and it
returns exit status 0 when Verilator or the compiler fails, so make could not
see a failed build. This was seen in the first build of the controller wrapper
with `ngspice vlnggen -- --top-module sar_ctrl_cosim ...`.

The `cosim` target of the Makefile now runs the same steps itself: Verilator
with `--cc`, the port tables for ngspice's shim made from the verilated header
by sed, Verilator with `--build --exe` on the shim and its main, and a shared
link without the main. Every step stops make when it fails, and the library is
written under its own name.
