* nine more copies of each pseudo-resistor of the channel instance xdut, beside its own and on the same nodes
* Each teraohm node then has ten times the conductance to its return. The copies carry their anchors, wells
* and negative shunts, so the deck includes anchor_def.sp, wells_def.sp and unshunt.sp as well.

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
x1 a b settle vss pseudores
x2 a b settle vss pseudores
x3 a b settle vss pseudores
x4 a b settle vss pseudores
x5 a b settle vss pseudores
x6 a b settle vss pseudores
x7 a b settle vss pseudores
x8 a b settle vss pseudores
x9 a b settle vss pseudores

* dc anchors
xanchor1 a x1.n1 x1.n2 x1.n3 x1.stack1 x1.stack2 x1.stack3 x1.stack4 anchor_inner
xanchor2 a x2.n1 x2.n2 x2.n3 x2.stack1 x2.stack2 x2.stack3 x2.stack4 anchor_inner
xanchor3 a x3.n1 x3.n2 x3.n3 x3.stack1 x3.stack2 x3.stack3 x3.stack4 anchor_inner
xanchor4 a x4.n1 x4.n2 x4.n3 x4.stack1 x4.stack2 x4.stack3 x4.stack4 anchor_inner
xanchor5 a x5.n1 x5.n2 x5.n3 x5.stack1 x5.stack2 x5.stack3 x5.stack4 anchor_inner
xanchor6 a x6.n1 x6.n2 x6.n3 x6.stack1 x6.stack2 x6.stack3 x6.stack4 anchor_inner
xanchor7 a x7.n1 x7.n2 x7.n3 x7.stack1 x7.stack2 x7.stack3 x7.stack4 anchor_inner
xanchor8 a x8.n1 x8.n2 x8.n3 x8.stack1 x8.stack2 x8.stack3 x8.stack4 anchor_inner
xanchor9 a x9.n1 x9.n2 x9.n3 x9.stack1 x9.stack2 x9.stack3 x9.stack4 anchor_inner

* n-well junctions, on the return
xwell1 b vss pseudores_well
xwell2 b vss pseudores_well
xwell3 b vss pseudores_well
xwell4 b vss pseudores_well
xwell5 b vss pseudores_well
xwell6 b vss pseudores_well
xwell7 b vss pseudores_well
xwell8 b vss pseudores_well
xwell9 b vss pseudores_well

* negative shunts
xunshunt1 x1.n1 x1.n2 x1.n3 x1.stack1 x1.stack2 x1.stack3 x1.stack4 unshunt
xunshunt2 x2.n1 x2.n2 x2.n3 x2.stack1 x2.stack2 x2.stack3 x2.stack4 unshunt
xunshunt3 x3.n1 x3.n2 x3.n3 x3.stack1 x3.stack2 x3.stack3 x3.stack4 unshunt
xunshunt4 x4.n1 x4.n2 x4.n3 x4.stack1 x4.stack2 x4.stack3 x4.stack4 unshunt
xunshunt5 x5.n1 x5.n2 x5.n3 x5.stack1 x5.stack2 x5.stack3 x5.stack4 unshunt
xunshunt6 x6.n1 x6.n2 x6.n3 x6.stack1 x6.stack2 x6.stack3 x6.stack4 unshunt
xunshunt7 x7.n1 x7.n2 x7.n3 x7.stack1 x7.stack2 x7.stack3 x7.stack4 unshunt
xunshunt8 x8.n1 x8.n2 x8.n3 x8.stack1 x8.stack2 x8.stack3 x8.stack4 unshunt
xunshunt9 x9.n1 x9.n2 x9.n3 x9.stack1 x9.stack2 x9.stack3 x9.stack4 unshunt
.ends pseudores_nine

xtenfold1 xdut.xlna.xp xdut.xlna.shn settle 0 pseudores_nine
xtenfold2 xdut.xlna.tp xdut.xlna.shn settle 0 pseudores_nine
xtenfold3 xdut.xlna.xn xdut.xlna.shp settle 0 pseudores_nine
xtenfold4 xdut.xlna.tn xdut.xlna.shp settle 0 pseudores_nine
xtenfold5 xdut.xamp.x2p xdut.xamp.shn settle 0 pseudores_nine
xtenfold6 xdut.xamp.x2n xdut.xamp.shp settle 0 pseudores_nine
