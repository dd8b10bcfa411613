* dc anchors on every teraohm node of the channel instance xdut (anchor_def.sp)
xanchor1 xdut.xlna.xp xdut.xlna.shn xdut.xlna.xrxp.n1 xdut.xlna.xrxp.n2 xdut.xlna.xrxp.n3 xdut.xlna.xrxp.stack1 xdut.xlna.xrxp.stack2 xdut.xlna.xrxp.stack3 xdut.xlna.xrxp.stack4 anchor
xanchor2 xdut.xlna.tp xdut.xlna.shn xdut.xlna.xrtp.n1 xdut.xlna.xrtp.n2 xdut.xlna.xrtp.n3 xdut.xlna.xrtp.stack1 xdut.xlna.xrtp.stack2 xdut.xlna.xrtp.stack3 xdut.xlna.xrtp.stack4 anchor
xanchor3 xdut.xlna.xn xdut.xlna.shp xdut.xlna.xrxn.n1 xdut.xlna.xrxn.n2 xdut.xlna.xrxn.n3 xdut.xlna.xrxn.stack1 xdut.xlna.xrxn.stack2 xdut.xlna.xrxn.stack3 xdut.xlna.xrxn.stack4 anchor
xanchor4 xdut.xlna.tn xdut.xlna.shp xdut.xlna.xrtn.n1 xdut.xlna.xrtn.n2 xdut.xlna.xrtn.n3 xdut.xlna.xrtn.stack1 xdut.xlna.xrtn.stack2 xdut.xlna.xrtn.stack3 xdut.xlna.xrtn.stack4 anchor
xanchor5 xdut.xamp.x2p xdut.xamp.shn xdut.xamp.xrp.n1 xdut.xamp.xrp.n2 xdut.xamp.xrp.n3 xdut.xamp.xrp.stack1 xdut.xamp.xrp.stack2 xdut.xamp.xrp.stack3 xdut.xamp.xrp.stack4 anchor
xanchor6 xdut.xamp.x2n xdut.xamp.shp xdut.xamp.xrn.n1 xdut.xamp.xrn.n2 xdut.xamp.xrn.n3 xdut.xamp.xrn.stack1 xdut.xamp.xrn.stack2 xdut.xamp.xrn.stack3 xdut.xamp.xrn.stack4 anchor
