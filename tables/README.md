# Device tables

The files in this folder are generated. `make tables` (which runs `godwit tables`) writes them from batch ngspice sweeps of the process kits under `$PDK_ROOT`, and each file records in its header the command, the kit, the kit's version and the simulator that made it. Don't edit them by hand. Rebuild them with `make tables` after a kit or a grid changes.

Each `KIT/DEVICE.npz` is a NumPy archive read by `godwit.lookup`. The header `meta` is JSON. The axes are `corner`, `temperature`, `length`, `vsb`, `vds` and `vgs`, and every quantity is an array over all six. The quantities are held as float16 steps along `vgs` in two byte planes compressed with LZMA, and ID/W is held as a fraction of the power of two in `id_w_scale`, one for each curve. Each value is rounded to fewer significant bits before it is packed (nine for `id_w`, `gm_id`, `gds_id` and `cgd_w`, eight for `gdb_id`, `gmb_gm` and `cgg_w`, all eleven for `vth`), and the archive itself is deflated, so that the tables fit in 10 MB. `doc/tables.md` describes the grids, the lookup and the accuracy.

`sky130/passives.json` is generated too, by `make passives` (`python -m godwit.passives`), and records the same header in its `meta`. It holds the resistance of res_xhigh_po_0p35 strips at seven lengths and the capacitance of one 10.8 um x 10.8 um cap_mim_m3_1 unit at every locked corner and at the crossings of `design/sky130/budget.toml`, and the kit's mismatch coefficient of the strip. `godwit size` reads it.
