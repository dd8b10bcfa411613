* dc anchors for the teraohm nodes of the channel, for the benches that start from an operating point
* Newton finds no dc solution on the pseudo-resistor nodes at 1e13 Ohm and more, so each is tied to its
* return by 1e15 H: a short at dc, above 6e15 Ohm from 1 Hz up, so ac and noise results are not changed.
* In a transient from a ramp the anchors stay open: 1 mV across 1e15 H for 10 ms builds 1e-17 A.
.subckt anchor a b n1 mid n2 stack
la a b 1e15
l1 n1 a 1e15
l2 mid a 1e15
l3 n2 a 1e15
l4 stack a 1e15
.ends anchor
