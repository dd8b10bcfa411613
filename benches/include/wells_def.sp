* n-well junctions to the substrate, which the kit's MOS model leaves out
* We use the kit's ddnwpsub, the junction of an n-type well to the p substrate, scaled to the drawn well. The
* other candidates fit other junctions: dantenna is n+ diffusion in the p-well, with a soft-breakdown fit that
* reads about 100 times more current at 70 C, and dpantenna is p+ diffusion in the n-well.
.subckt nwell well sub w=1u l=1u
xjunction well sub ddnwpsub w={w} l={l}
.ends nwell

* pseudores, its well on the return b
* The four 10 um devices end to end in one row of about 42.5 um, a tie row along them so that no device is
* more than 20 um from a tie (LU.a), and the gates strapped to the tie across the field between them:
* 2.6 um x 44 um drawn (NW.c1 and NW.e1 0.62 um inside ThickGateOx).
.subckt pseudores_well b sub
xwell b sub nwell w=2.6u l=44u
.ends pseudores_well

* stage-1 input pair and its dummies (lna_core), on tail
* The drawn well is 9972 um2 with 585 um of edge (make gds prints both), one rectangle of 253.36 um x 39.36 um.
.subckt lna_pair_well tail sub
xwell tail sub nwell w=253.36u l=39.36u
.ends lna_pair_well

* ota2 input pair, on its tail
* Two 100 um x 3 um hv devices of ten fingers side by side and a tie row, 12.1 um x 70 um drawn
* (NW.c1 and NW.e1 0.62 um inside ThickGateOx).
.subckt ota2_pair_well tail sub
xwell tail sub nwell w=12.1u l=70u
.ends ota2_pair_well
