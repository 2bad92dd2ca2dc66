# glert_ctrl cosimulation failures

## vlnggen output name

`ngspice vlnggen` names the shared library after its first argument that ends in `.v`. With only `.sv` sources it wrote a hidden file `.so` and a folder `_obj_dir`, so `make cosim` found no library. The Makefile now links the wrapper into build/rtl/ as `glert_ctrl_cosim.v` and passes that link first, which gives build/rtl/glert_ctrl_cosim.so.

## Reset test saw unknown outputs at power-up

The first Icarus reset test declared `rst_n` as 0 at time 0. No negative edge occurred, so the asynchronous reset never ran and every output read x at 1 ns. The test now starts `rst_n` unknown and asserts it at 0.5 ns, as at power-up, and reports `unknown_outputs = 0`.
