* negative shunts on the teraohm nodes of the channel instance xdut and on their pseudo-resistors' inner nodes
* The benches give every node 1e15 Ohm to ground (rshunt) for Newton's sake. At 0 C that is as much as a
* chain conducts, and it halves the high-pass corner at ss_cold, so here a negative rshunt_ohm on each of
* these nodes takes it back out. The deck sets rshunt to rshunt_ohm.
.param rshunt_ohm=1e15
.subckt unshunt n1 n2 n3 stack1 stack2 stack3 stack4
r1 n1 0 {-rshunt_ohm} noisy=0
r2 n2 0 {-rshunt_ohm} noisy=0
r3 n3 0 {-rshunt_ohm} noisy=0
r4 stack1 0 {-rshunt_ohm} noisy=0
r5 stack2 0 {-rshunt_ohm} noisy=0
r6 stack3 0 {-rshunt_ohm} noisy=0
r7 stack4 0 {-rshunt_ohm} noisy=0
.ends unshunt

* teraohm nodes
runshunt1 xdut.xlna.xp 0 {-rshunt_ohm} noisy=0
runshunt2 xdut.xlna.tp 0 {-rshunt_ohm} noisy=0
runshunt3 xdut.xlna.xn 0 {-rshunt_ohm} noisy=0
runshunt4 xdut.xlna.tn 0 {-rshunt_ohm} noisy=0
runshunt5 xdut.xamp.x2p 0 {-rshunt_ohm} noisy=0
runshunt6 xdut.xamp.x2n 0 {-rshunt_ohm} noisy=0

* inner nodes of the pseudo-resistors
xunshunt1 xdut.xlna.xrxp.n1 xdut.xlna.xrxp.n2 xdut.xlna.xrxp.n3 xdut.xlna.xrxp.stack1 xdut.xlna.xrxp.stack2 xdut.xlna.xrxp.stack3 xdut.xlna.xrxp.stack4 unshunt
xunshunt2 xdut.xlna.xrtp.n1 xdut.xlna.xrtp.n2 xdut.xlna.xrtp.n3 xdut.xlna.xrtp.stack1 xdut.xlna.xrtp.stack2 xdut.xlna.xrtp.stack3 xdut.xlna.xrtp.stack4 unshunt
xunshunt3 xdut.xlna.xrxn.n1 xdut.xlna.xrxn.n2 xdut.xlna.xrxn.n3 xdut.xlna.xrxn.stack1 xdut.xlna.xrxn.stack2 xdut.xlna.xrxn.stack3 xdut.xlna.xrxn.stack4 unshunt
xunshunt4 xdut.xlna.xrtn.n1 xdut.xlna.xrtn.n2 xdut.xlna.xrtn.n3 xdut.xlna.xrtn.stack1 xdut.xlna.xrtn.stack2 xdut.xlna.xrtn.stack3 xdut.xlna.xrtn.stack4 unshunt
xunshunt5 xdut.xamp.xrp.n1 xdut.xamp.xrp.n2 xdut.xamp.xrp.n3 xdut.xamp.xrp.stack1 xdut.xamp.xrp.stack2 xdut.xamp.xrp.stack3 xdut.xamp.xrp.stack4 unshunt
xunshunt6 xdut.xamp.xrn.n1 xdut.xamp.xrn.n2 xdut.xamp.xrn.n3 xdut.xamp.xrn.stack1 xdut.xamp.xrn.stack2 xdut.xamp.xrn.stack3 xdut.xamp.xrn.stack4 unshunt
