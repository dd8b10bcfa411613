* ota1: folded-cascode core of stage 1, the input pair sits in lna_core
.subckt ota1 dp dn tail outp outn senp senn shp shn ib vdd vss

* Every device longer than 10 um is a stack of equal segments on one gate, lettered from its drain.

* reference diode, the bias cell sinks 250 nA out of ib
xmb ib ib vdd vdd sg13_lv_pmos w=5u l=10u $ pmos unit, 250 nA at 0.5 uA/sq keeps every source near 0.15 V vdsat

* pair tail
xmt tail ib vdd vdd sg13_lv_pmos w=5u l=10u m=42 $ 42 units, 10.5 uA

* output branch sources
* Each source is four unit rows in series, eight wide. It copies the unit at
* 0.5 uA but has 32x its gate area, which keeps its flicker noise off the output.
xmsp1 sp ib sp1 vdd sg13_lv_pmos w=5u l=10u m=8 $ row 1 of 4, 0.5 uA
xmsp2 sp1 ib sp2 vdd sg13_lv_pmos w=5u l=10u m=8 $ row 2 of 4
xmsp3 sp2 ib sp3 vdd sg13_lv_pmos w=5u l=10u m=8 $ row 3 of 4
xmsp4 sp3 ib vdd vdd sg13_lv_pmos w=5u l=10u m=8 $ row 4 of 4
xmsn1 sn ib sn1 vdd sg13_lv_pmos w=5u l=10u m=8 $ row 1 of 4, 0.5 uA
xmsn2 sn1 ib sn2 vdd sg13_lv_pmos w=5u l=10u m=8 $ row 2 of 4
xmsn3 sn2 ib sn3 vdd sg13_lv_pmos w=5u l=10u m=8 $ row 3 of 4
xmsn4 sn3 ib vdd vdd sg13_lv_pmos w=5u l=10u m=8 $ row 4 of 4
xmqp outn vbpc sp vdd sg13_lv_pmos w=4u l=1u $ weak inversion cascode, small vdsat
xmqn outp vbpc sn vdd sg13_lv_pmos w=4u l=1u $ weak inversion cascode, small vdsat

* folding sinks
* Each sink is 10 strings of 5 segments, 4.84 um by 10 um, and its gate diode 2 strings.
* The sinks run at about 1.2 times the gm/I of one long device, because the drain
* segment of a stack needs more voltage over vdsat than a long device would.
xmfpa dp vbn foldp1 vss sg13_lv_nmos w=4.84u l=10u m=10 $ 5.55 uA, long and dense for low noise
xmfpb foldp1 vbn foldp2 vss sg13_lv_nmos w=4.84u l=10u m=10
xmfpc foldp2 vbn foldp3 vss sg13_lv_nmos w=4.84u l=10u m=10
xmfpd foldp3 vbn foldp4 vss sg13_lv_nmos w=4.84u l=10u m=10
xmfpe foldp4 vbn vss vss sg13_lv_nmos w=4.84u l=10u m=10
xmfna dn vbn foldn1 vss sg13_lv_nmos w=4.84u l=10u m=10 $ matches xmfpa
xmfnb foldn1 vbn foldn2 vss sg13_lv_nmos w=4.84u l=10u m=10
xmfnc foldn2 vbn foldn3 vss sg13_lv_nmos w=4.84u l=10u m=10
xmfnd foldn3 vbn foldn4 vss sg13_lv_nmos w=4.84u l=10u m=10
xmfne foldn4 vbn vss vss sg13_lv_nmos w=4.84u l=10u m=10
xmkpa dp vcf kp1 vss sg13_lv_nmos w=1u l=10u $ 0.6 of xmdr, 0.18 to 0.25 uA from cmfb
xmkpb kp1 vcf vss vss sg13_lv_nmos w=1u l=10u
xmkna dn vcf kn1 vss sg13_lv_nmos w=1u l=10u $ matches xmkpa
xmknb kn1 vcf vss vss sg13_lv_nmos w=1u l=10u
xmcp outn vbnc dp vss sg13_lv_nmos w=8u l=2u $ weak inversion, large for flicker
xmcn outp vbnc dn vss sg13_lv_nmos w=8u l=2u $ weak inversion, large for flicker

* common-mode sense pairs
* A rise of the output common mode steers tail current into vcf, which adds
* fold current and pulls the outputs back down. The sense devices are drawn in
* 7 um fingers, because the kit gives one wide finger an 80 mV higher threshold.
xmta ca ib vdd vdd sg13_lv_pmos w=8u l=10u $ 1.6 units, 0.4 uA tail
xmtb cb ib vdd vdd sg13_lv_pmos w=8u l=10u $ 1.6 units, 0.4 uA tail
xma1 cs senp ca ca sg13_lv_pmos w=28u l=1u ng=4 $ weak inversion, tail keeps 0.26 V at ss_hot
xma2 vcf refcm ca ca sg13_lv_pmos w=28u l=1u ng=4 $ matches xma1
xmb1 cs senn cb cb sg13_lv_pmos w=28u l=1u ng=4 $ matches xma1
xmb2 vcf refcm cb cb sg13_lv_pmos w=28u l=1u ng=4 $ matches xma1
xmdsa cs cs ds1 vss sg13_lv_nmos w=1.667u l=10u $ sense side load, holds cs at the vcf level
xmdsb ds1 cs vss vss sg13_lv_nmos w=1.667u l=10u
xmdra vcf vcf dr1 vss sg13_lv_nmos w=1.667u l=10u $ 0.4 uA from the sense pairs
xmdrb dr1 vcf vss vss sg13_lv_nmos w=1.667u l=10u

* fold gate bias
* Two rows of pmos give the diode current with four times the area, so the
* fold current, and with it the cmfb share, holds in mismatch.
xmpn1 vbn ib pn vdd sg13_lv_pmos w=5.55u l=10u m=8 $ 4.4 units, sets the fold current through the 1:5 mirror
xmpn2 pn ib vdd vdd sg13_lv_pmos w=5.55u l=10u m=8 $ second row
xmfda vbn vbn fd1 vss sg13_lv_nmos w=4.84u l=10u m=2 $ 2 strings of the fold unit
xmfdb fd1 vbn fd2 vss sg13_lv_nmos w=4.84u l=10u m=2
xmfdc fd2 vbn fd3 vss sg13_lv_nmos w=4.84u l=10u m=2
xmfdd fd3 vbn fd4 vss sg13_lv_nmos w=4.84u l=10u m=2
xmfde fd4 vbn vss vss sg13_lv_nmos w=4.84u l=10u m=2

* cascode gate bias
* vbnc comes from a dense diode built of short segments, whose threshold follows
* the 2 um cascode over process. A long narrow diode drifted 40 mV between ss
* and ff and left the folds only 9 mV to 14 mV above vdsat.
xmpk vbnc ib vdd vdd sg13_lv_pmos w=5u l=10u $ one unit, 250 nA
xmbk1 vbnc vbnc b1 vss sg13_lv_nmos w=1u l=4u $ segment 1 of 14
xmbk2 b1 vbnc b2 vss sg13_lv_nmos w=1u l=4u
xmbk3 b2 vbnc b3 vss sg13_lv_nmos w=1u l=4u
xmbk4 b3 vbnc b4 vss sg13_lv_nmos w=1u l=4u
xmbk5 b4 vbnc b5 vss sg13_lv_nmos w=1u l=4u
xmbk6 b5 vbnc b6 vss sg13_lv_nmos w=1u l=4u
xmbk7 b6 vbnc b7 vss sg13_lv_nmos w=1u l=4u
xmbk8 b7 vbnc b8 vss sg13_lv_nmos w=1u l=4u
xmbk9 b8 vbnc b9 vss sg13_lv_nmos w=1u l=4u
xmbk10 b9 vbnc b10 vss sg13_lv_nmos w=1u l=4u
xmbk11 b10 vbnc b11 vss sg13_lv_nmos w=1u l=4u
xmbk12 b11 vbnc b12 vss sg13_lv_nmos w=1u l=4u
xmbk13 b12 vbnc b13 vss sg13_lv_nmos w=1u l=4u
xmbk14 b13 vbnc vss vss sg13_lv_nmos w=1u l=4u
xmpca vbpc vbpc pc1 vdd sg13_lv_pmos w=0.3u l=10u $ dense diode, sets the output cascode gates
xmpcb pc1 vbpc pc2 vdd sg13_lv_pmos w=0.3u l=10u
xmpcc pc2 vbpc pc3 vdd sg13_lv_pmos w=0.3u l=10u
xmpcd pc3 vbpc pc4 vdd sg13_lv_pmos w=0.3u l=10u
xmpce pc4 vbpc vdd vdd sg13_lv_pmos w=0.3u l=10u
xmnc vbpc bsink vss vss sg13_lv_nmos w=2u l=8u $ 33 to 46 nA, copies xmwb

* common-mode reference
* A dense nmos diode minus a weak-inversion nmos follower, so the thresholds
* cancel. refcm rises about 1.5 mV/K, from 0.45 V at ss_cold to 0.55 V at
* ss_hot, with the saturation voltages of the folds and cascodes it must clear.
xmpa refg ib vdd vdd sg13_lv_pmos w=5u l=10u $ one unit, 250 nA
xmgaa refg refg ga1 vss sg13_lv_nmos w=1u l=8u $ dense diode, 1 um wide for matching
xmgab ga1 refg ga2 vss sg13_lv_nmos w=1u l=8u
xmgac ga2 refg ga3 vss sg13_lv_nmos w=1u l=8u
xmgad ga3 refg ga4 vss sg13_lv_nmos w=1u l=8u
xmgae ga4 refg ga5 vss sg13_lv_nmos w=1u l=8u
xmgaf ga5 refg ga6 vss sg13_lv_nmos w=1u l=8u
xmgag ga6 refg ga7 vss sg13_lv_nmos w=1u l=8u
xmgah ga7 refg ga8 vss sg13_lv_nmos w=1u l=8u
xmgai ga8 refg ga9 vss sg13_lv_nmos w=1u l=8u
xmgaj ga9 refg ga10 vss sg13_lv_nmos w=1u l=8u
xmgak ga10 refg ga11 vss sg13_lv_nmos w=1u l=8u
xmgal ga11 refg ga12 vss sg13_lv_nmos w=1u l=8u
xmgam ga12 refg ga13 vss sg13_lv_nmos w=1u l=8u
xmgan ga13 refg vss vss sg13_lv_nmos w=1u l=8u
xmfa vdd refg refcm vss sg13_lv_nmos w=8u l=2u m=4 $ weak inversion, 2 um like the cascodes
xmsa refcm bsink vss vss sg13_lv_nmos w=2u l=8u m=4 $ 135 to 180 nA

* small sink bias
xmpb bsink ib vdd vdd sg13_lv_pmos w=0.5u l=10u $ 30 to 35 nA
xmwb bsink bsink vss vss sg13_lv_nmos w=2u l=8u $ weak inversion, sinks work from 0.12 V

* output level shifters
* Each output goes up by the VSG of an lv pmos follower, then down by the VGS of an hv nmos follower.
* Both thresholds fall with temperature and move together over process, so the shift holds at about
* 0.35 V where one nmos follower alone moved 0.12 V between ss_cold and ff_hot and left X above its window.
* The pmos is wide and short, deep in weak inversion, so that upp stays low enough for its source: with
* 5 um by 10 um upp left xmupa 40 mV over vdsat at ss_hot, and now 145 mV.
xmupa upp ib vdd vdd sg13_lv_pmos w=0.5u l=10u $ 30 to 35 nA, a tenth of the unit
xmupn upn ib vdd vdd sg13_lv_pmos w=0.5u l=10u $ matches xmupa
xmfup vss outp upp upp sg13_lv_pmos w=10u l=1u $ up-shift, its own well on its source; W/L 10 for a small VSG
xmfun vss outn upn upn sg13_lv_pmos w=10u l=1u $ matches xmfup
xmlp vdd upp shp vss sg13_hv_nmos w=7u l=6u $ down-shift, thick oxide; W/L 1.2 puts the returns at 0.15 V to 0.22 V
xmln vdd upn shn vss sg13_hv_nmos w=7u l=6u $ matches xmlp
xmlkp shp bsink vss vss sg13_lv_nmos w=1.6u l=8u $ 21 to 32 nA
xmlkn shn bsink vss vss sg13_lv_nmos w=1.6u l=8u $ 21 to 32 nA

* estimated wire loads
xw1 outp vss cparasitic c=5f
xw2 outn vss cparasitic c=5f
xw3 vcf vss cparasitic c=3f
.ends ota1
