* Newton's first guess for the nodes between ota1's two level-shift followers of the channel instance xdut
* Without it Newton found no operating point at ff_hot in the ac deck. With mismatch it stalled Newton on some
* samples, so the psrr and mismatch decks leave it out.
.nodeset v(xdut.xlna.xota.upp)=0.75 v(xdut.xlna.xota.upn)=0.75
