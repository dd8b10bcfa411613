* ota1: folded-cascode core of stage 1, the input pair sits in lna_core
.subckt ota1 dp dn tail outp outn senp senn shp shn ib vdd vss

* reference diode, the bias cell sinks 250 nA out of ib
xmb ib ib vdd vdd sg13_lv_pmos w=5u l=10u $ pmos unit, 250 nA at 0.5 uA/sq keeps every source near 0.15 V vdsat

* pair tail
xmt tail ib vdd vdd sg13_lv_pmos w=5u l=10u m=28 $ 28 units, 7.0 uA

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
xmfp dp vbn vss vss sg13_lv_nmos w=3.05u l=34u m=5 $ 3.8 uA, long and dense for low noise
xmfn dn vbn vss vss sg13_lv_nmos w=3.05u l=34u m=5 $ 3.8 uA, long and dense for low noise
xmkp dp vcf vss vss sg13_lv_nmos w=0.5u l=12u $ half of xmdr, 0.17 to 0.24 uA from cmfb
xmkn dn vcf vss vss sg13_lv_nmos w=0.5u l=12u $ half of xmdr, 0.17 to 0.24 uA from cmfb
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
xmds cs cs vss vss sg13_lv_nmos w=1u l=12u $ sense side load, holds cs at the vcf level
xmdr vcf vcf vss vss sg13_lv_nmos w=1u l=12u $ 0.4 uA, small gate area puts the vcf pole near 4 MHz

* fold gate bias
* Two rows of two units give one unit of current with four times its area, so
* the fold current, and with it the cmfb share, holds in mismatch.
xmpn1 vbn ib pn vdd sg13_lv_pmos w=5.12u l=10u m=2 $ 2.4 % over a unit sets 3.8 uA in the folds
xmpn2 pn ib vdd vdd sg13_lv_pmos w=5.12u l=10u m=2 $ second row
xmn1 vbn vbn n1 vss sg13_lv_nmos w=3.05u l=34u $ fold finger, three in series give 1:15
xmn2 n1 vbn n2 vss sg13_lv_nmos w=3.05u l=34u $ fold finger
xmn3 n2 vbn vss vss sg13_lv_nmos w=3.05u l=34u $ fold finger

* cascode gate bias
* vbnc comes from a dense diode built of short segments, whose threshold follows
* the 2 um cascode over process. A long narrow diode drifted 40 mV between ss
* and ff and left the folds only 9 mV to 14 mV above vdsat.
xmpk vbnc ib vdd vdd sg13_lv_pmos w=5u l=10u $ one unit, 250 nA
xmbk1 vbnc vbnc b1 vss sg13_lv_nmos w=1u l=4u $ segment 1 of 13, folds 65 mV to 84 mV over vdsat
xmbk2 b1 vbnc b2 vss sg13_lv_nmos w=1u l=4u $ segment
xmbk3 b2 vbnc b3 vss sg13_lv_nmos w=1u l=4u $ segment
xmbk4 b3 vbnc b4 vss sg13_lv_nmos w=1u l=4u $ segment
xmbk5 b4 vbnc b5 vss sg13_lv_nmos w=1u l=4u $ segment
xmbk6 b5 vbnc b6 vss sg13_lv_nmos w=1u l=4u $ segment
xmbk7 b6 vbnc b7 vss sg13_lv_nmos w=1u l=4u $ segment
xmbk8 b7 vbnc b8 vss sg13_lv_nmos w=1u l=4u $ segment
xmbk9 b8 vbnc b9 vss sg13_lv_nmos w=1u l=4u $ segment
xmbk10 b9 vbnc b10 vss sg13_lv_nmos w=1u l=4u $ segment
xmbk11 b10 vbnc b11 vss sg13_lv_nmos w=1u l=4u $ segment
xmbk12 b11 vbnc b12 vss sg13_lv_nmos w=1u l=4u $ segment
xmbk13 b12 vbnc vss vss sg13_lv_nmos w=1u l=4u $ segment
xmpc vbpc vbpc vdd vdd sg13_lv_pmos w=0.3u l=50u $ dense diode, output sources keep 0.24 V to 0.32 V
xmnc vbpc bsink vss vss sg13_lv_nmos w=2u l=8u $ 33 to 47 nA, copies xmwb

* common-mode reference
* A dense nmos diode minus a weak-inversion nmos follower, so the thresholds
* cancel. refcm rises about 1.6 mV/K, from 0.45 V at ss_cold to 0.56 V at
* ss_hot, with the saturation voltages of the folds and cascodes it must clear.
xmpa refg ib vdd vdd sg13_lv_pmos w=2.5u l=10u $ half unit, 130 nA
xmga1 refg refg ga1 vss sg13_lv_nmos w=1u l=68u $ segment 1 of 4, dense; 1 um wide for matching
xmga2 ga1 refg ga2 vss sg13_lv_nmos w=1u l=68u $ segment
xmga3 ga2 refg ga3 vss sg13_lv_nmos w=1u l=68u $ segment
xmga4 ga3 refg vss vss sg13_lv_nmos w=1u l=68u $ segment
xmfa vdd refg refcm vss sg13_lv_nmos w=8u l=2u m=4 $ weak inversion, 2 um like the cascodes
xmsa refcm bsink vss vss sg13_lv_nmos w=2u l=8u m=4 $ 135 to 180 nA

* small sink bias
xmpb bsink ib vdd vdd sg13_lv_pmos w=0.5u l=10u $ 30 to 36 nA
xmwb bsink bsink vss vss sg13_lv_nmos w=2u l=8u $ weak inversion, sinks work from 0.12 V

* output level shifters
xmlp vdd outp shp vss sg13_lv_nmos w=0.8u l=20u $ long to keep DIBL out of the shift
xmln vdd outn shn vss sg13_lv_nmos w=0.8u l=20u $ long to keep DIBL out of the shift
xmlkp shp bsink vss vss sg13_lv_nmos w=1.6u l=8u $ 21 to 33 nA
xmlkn shn bsink vss vss sg13_lv_nmos w=1.6u l=8u $ 21 to 33 nA

* estimated wire loads
xw1 outp vss cparasitic c=5f
xw2 outn vss cparasitic c=5f
xw3 vcf vss cparasitic c=3f
.ends ota1
