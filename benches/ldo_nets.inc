* Nets of the regulator that the benches hold

* Every bench voids its run when one of these nets lies outside -0.1 V to VIN + 0.1 V
* at the operating point that its figures come from. KLU on a C-extracted netlist once
* put VFB at -1.7 kV, where the kit's poly resistor model turns negative, and the
* figures from that point looked plausible.

* A bench counts the nets that hold and defines the vector sound only when all of them
* do. Its figures are multiplied by sound, so on a false point ngspice can compute none
* of them and reports the errors that void the run. A net that ngspice can't find, or a
* NaN, counts as outside.

* List every net of the schematics
* ngspice can select every node of a plot (allv) but can't reduce that selection to one
* value, so the nets are named here.
* VOUT is probed as the benches' own node, since a port has no name inside the block.
* tests/test_benches.py fails when the schematics hold a net that is not listed here.
* On an extracted netlist the joints between the pieces of a bent resistor (net_*) are
* not probed, because their names follow the layout. The nets at both ends are.
.control
set block_nets = ( vout xdut.vreg xdut.vg xdut.vfb xdut.fb xdut.pb xdut.bx xdut.nrdy )
set block_nets = ( $block_nets xdut.vbp xdut.vbn xdut.vbnc xdut.vbpc )
set block_nets = ( $block_nets xdut.xamp.vcs xdut.xamp.fa xdut.xamp.pa xdut.xamp.da )
set block_nets = ( $block_nets xdut.xbias.nr xdut.xbias.nn xdut.xbias.np )
set block_nets = ( $block_nets xdut.xhold.rdy xdut.xboost.bz xdut.bd xdut.lk )
set block_nets = ( $block_nets xdut.xdip.vb xdut.xdip.xr xdut.xdip.dz xdut.xdip.e )
.endc
