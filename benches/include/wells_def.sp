* n-well junctions to the substrate, which the kit's MOS model leaves out
* We use the kit's ddnwpsub, the junction of an n-type well to the p substrate, scaled to the drawn well. The
* other candidates fit other junctions: dantenna is n+ diffusion in the p-well, with a soft-breakdown fit that
* reads about 100 times more current at 70 C, and dpantenna is p+ diffusion in the n-well.
.subckt nwell well sub w=1u l=1u
xjunction well sub ddnwpsub w={w} l={l}
.ends nwell

* pseudores, one well on each inner node n1 and n2
* Each holds two 0.15 um x 50 um devices side by side and a tie at one end, 1.6 um x 52 um drawn
* (NW.c 0.31 um round p+ activ, NW.e 0.24 um round the tie).
.subckt pseudores_wells n1 n2 sub
xwell1 n1 sub nwell w=1.6u l=52u
xwell2 n2 sub nwell w=1.6u l=52u
.ends pseudores_wells

* stage-1 input pair and its dummies (lna_core), on tail
* 100 um x 60 um stands in until the drawn well is measured.
.subckt lna_pair_well tail sub
xwell tail sub nwell w=100u l=60u
.ends lna_pair_well

* ota2 input pair, on its tail
* Two 100 um x 3 um hv devices of ten fingers side by side and a tie row, 12.1 um x 70 um drawn
* (NW.c1 and NW.e1 0.62 um inside ThickGateOx).
.subckt ota2_pair_well tail sub
xwell tail sub nwell w=12.1u l=70u
.ends ota2_pair_well
