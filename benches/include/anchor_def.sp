* dc anchors for the teraohm nodes of the channel, for the benches that start from an operating point
* Newton finds no dc solution on the pseudo-resistor nodes at 1e13 Ohm and more, so each is tied to its
* return by 1e15 H: a short at dc, above 6e15 Ohm from 1 Hz up, so ac and noise results are not changed.
* In a transient from a ramp the anchors stay open: 1 mV across 1e15 H for 10 ms builds 1e-17 A.
* a deck that sweeps far below 1 Hz can raise anchor_henry after this include
.param anchor_henry=1e15
.subckt anchor a b n1 n2 n3 stack1 stack2 stack3 stack4
la a b {anchor_henry}
l1 n1 a {anchor_henry}
l2 n2 a {anchor_henry}
l3 n3 a {anchor_henry}
l4 stack1 a {anchor_henry}
l5 stack2 a {anchor_henry}
l6 stack3 a {anchor_henry}
l7 stack4 a {anchor_henry}
.ends anchor
