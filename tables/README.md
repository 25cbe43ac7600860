# Device tables

The files in this folder are generated. `make tables` (which runs `godwit tables`) writes them from batch ngspice sweeps of the process kits under `$PDK_ROOT`, and each file records in its header the command, the kit, the kit's version and the simulator that made it. Don't edit them by hand. Rebuild them with `make tables` after a kit or a grid changes.

Each `KIT/DEVICE.npz` is a NumPy archive read by `godwit.lookup`. The header `meta` is JSON. The axes are `corner`, `temperature`, `length`, `vsb`, `vds` and `vgs`, and every quantity is an array over all six. The quantities are held as float16 steps along `vgs` in two byte planes compressed with LZMA, and ID/W is held as a fraction of the power of two in `id_w_scale`, one for each curve. `doc/tables.md` describes the grids, the lookup and the accuracy.
