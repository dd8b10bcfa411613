* nine more copies of each pseudo-resistor of the channel instance xdut, beside its own and on the same nodes
* Each teraohm node then has ten times the conductance to its return. The nine copies are one instance
* of nine in parallel (m=9): nine equal copies on the same a, b, settle and vss carry equal currents and
* their inner nodes sit at equal voltages, so sharing those nodes changes no current, and Newton meets
* seven inner nodes a node instead of 63. The copies carry their anchors and well junctions, so the deck
* includes anchor_def.sp and wells_def.sp as well.

* dc anchors of a copy's inner nodes
* A copy takes no anchor from a to b, since the channel's own holds that node and parallel inductors
* leave Newton a singular matrix.
.subckt anchor_inner a n1 n2 n3 stack1 stack2 stack3 stack4
l1 n1 a {anchor_henry}
l2 n2 a {anchor_henry}
l3 n3 a {anchor_henry}
l4 stack1 a {anchor_henry}
l5 stack2 a {anchor_henry}
l6 stack3 a {anchor_henry}
l7 stack4 a {anchor_henry}
.ends anchor_inner

.subckt pseudores_nine a b settle vss
x1 a b settle vss pseudores m=9
xanchor a x1.n1 x1.n2 x1.n3 x1.stack1 x1.stack2 x1.stack3 x1.stack4 anchor_inner
* the nine n-well junctions, on the return
xwell b vss pseudores_well m=9
.ends pseudores_nine

xtenfold1 xdut.xlna.xp xdut.xlna.shn settle 0 pseudores_nine
xtenfold2 xdut.xlna.tp xdut.xlna.shn settle 0 pseudores_nine
xtenfold3 xdut.xlna.xn xdut.xlna.shp settle 0 pseudores_nine
xtenfold4 xdut.xlna.tn xdut.xlna.shp settle 0 pseudores_nine
xtenfold5 xdut.xamp.x2p xdut.xamp.shn settle 0 pseudores_nine
xtenfold6 xdut.xamp.x2n xdut.xamp.shp settle 0 pseudores_nine
