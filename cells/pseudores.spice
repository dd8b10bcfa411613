* pseudores: four-pmos pseudo-resistor from a teraohm node to its return, with a thick-oxide reset switch
.subckt pseudores a b settle vss

* pmos chain, gates and wells on the return
* The wells sit on b, which the level-shift follower drives, so their leakage to the substrate never
* reaches a. The gates sit on b too, because a gate on an inner node puts its gate-to-well capacitance
* there and shorts that node to b from about 10 Hz, which brings back the noise of the first device alone.
* Thick oxide, because a thin-oxide gate leaks tens of femtoamperes onto a at 70 C, and the hv pmos none.
* Note that the chain is not symmetric. At 50 mV it conducts about five times more with a above b than
* below, so a large output swing pulls X down a little.
xm1 a b n1 b sg13_hv_pmos w=0.3u l=10u ng=1 $ narrowest and longest of the range, 3e12 Ohm for the chain at ff_hot
xm2 n2 b n1 b sg13_hv_pmos w=0.3u l=10u ng=1 $ back to back with xm1
xm3 n2 b n3 b sg13_hv_pmos w=0.3u l=10u ng=1 $ matches xm1
xm4 b b n3 b sg13_hv_pmos w=0.3u l=10u ng=1 $ back to back with xm3

* reset switch, five in series
* The open switch leaks by its channel at the bottom of the window and by the junctions of its inner
* nodes, which pull those nodes down and draw from a through xs1. Four devices stay only 12 times below
* the chain at ff_hot and six take over 600 us to settle 15 pF at ss_cold.
xs1 a settle stack1 vss sg13_hv_nmos w=0.3u l=10u ng=1 $ 50 um in all, 20 times below the chain at ff_hot
xs2 stack1 settle stack2 vss sg13_hv_nmos w=0.3u l=10u ng=1 $ matches xs1
xs3 stack2 settle stack3 vss sg13_hv_nmos w=0.3u l=10u ng=1 $ matches xs1
xs4 stack3 settle stack4 vss sg13_hv_nmos w=0.3u l=10u ng=1 $ matches xs1
xs5 stack4 settle b vss sg13_hv_nmos w=0.3u l=10u ng=1 $ matches xs1, settles 15 pF in 510 us at ss_cold

* inner nodes of the switch held to b
* When settle falls, the gates pull the floating inner nodes below ground, and xs1 then drains a into
* stack1: 2.5 mV on 3.5 pF at tt, as much as the whole stack's channel charge. A capacitor from each inner
* node to b keeps them up, and a then takes 0.56 mV, the share of xs1 alone. A gate capacitor would not do:
* an hv pmos with its gate 90 mV below its well conducts 52 nA of gate current at ff_hot in the kit's model.
* The plus plate, where the kit's model puts its 55 mOhm plate resistor, sits on b, which the follower
* drives, and not on the inner node, which carries femtoamperes while the switch is open (meas/deck.py
* says what 18 S beside such a node does to Newton). With the plates the other way round the thd deck found
* no operating point at ss_cold; with them so it finds one. The bottom plate's 0.2 fF to the substrate on
* the inner node changes nothing.
xcs1 b stack1 cap_cmim w=4u l=4u $ about 24 fF; with 10 fF a still took 2.4 mV at ff_hot
xcs2 b stack2 cap_cmim w=4u l=4u $ matches xcs1
xcs3 b stack3 cap_cmim w=4u l=4u $ matches xcs1
xcs4 b stack4 cap_cmim w=4u l=4u $ matches xcs1

* estimated wire loads
xwa a vss cparasitic c=1f
xwb b vss cparasitic c=1f
.ends pseudores
