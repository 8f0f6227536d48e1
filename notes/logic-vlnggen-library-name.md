# vlnggen writes ".so" for SystemVerilog sources

**Seen.** `ngspice vlnggen .../rtl/dac8_logic.sv .../rtl/dac8_cosim.sv` built without an
error but left no `dac8_cosim.so`: the library was a hidden file `.so`, and the object
folder `_obj_dir`.

**Cause.** The vlnggen script names the library after its first argument that ends in
".v" (directories stripped). An argument ending in ".sv" does not match, so the base
name stays empty.

**Fix.** `tools/logic_sim.py` renames `.so` to `dac8_cosim.so` after the build (and
deletes stale copies first). Any other build of the library (the `cosim` make target, the
`startup` bench) needs the same rename, or a link named `dac8_cosim.v` to
`rtl/dac8_cosim.sv` given as the argument (Verilator reads every file as SystemVerilog).
