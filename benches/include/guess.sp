* Newton's first guess for the returns of the channel instance xdut, for the benches that start from an
* operating point; without it the well junctions on the returns can stall Newton at ss_cold
.nodeset v(xdut.xlna.shn)=0.2 v(xdut.xlna.shp)=0.2 v(xdut.xamp.shn)=0.2 v(xdut.xamp.shp)=0.2

* The common-mode control node of ota1 gets one too. Without it one of the 30 mismatch samples at ss_cold
* found no operating point.
.nodeset v(xdut.xlna.xota.vcf)=0.4
