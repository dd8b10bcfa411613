* bias: cascoded nmos sinks for the ota bias pins, fed from iref
.subckt bias iref ib1 ib2 vdd vss

* Reference stack, ten 50 nA units. The upper diode sets the cascode gates, so the
* sinks need no bias branch of their own. vdd is not used by the cell.
* The upper diode is four times denser than the sink cascodes, which lifts the
* sink drains 25 mV to 60 mV above the mirror node and keeps them saturated at ff_hot.
* Every long device is a stack of 10 um segments on one gate, lettered from its drain.
xmrefca iref iref refc1 vss sg13_lv_nmos w=2u l=10u ng=1 m=10 $ dense cascode diode, 40 um in four segments
xmrefcb refc1 iref refc2 vss sg13_lv_nmos w=2u l=10u ng=1 m=10
xmrefcc refc2 iref refc3 vss sg13_lv_nmos w=2u l=10u ng=1 m=10
xmrefcd refc3 iref mirror vss sg13_lv_nmos w=2u l=10u ng=1 m=10
xmrefa mirror mirror ref1 vss sg13_lv_nmos w=2u l=10u ng=1 m=10 $ 20 um for matching and low DIBL
xmrefb ref1 mirror vss vss sg13_lv_nmos w=2u l=10u ng=1 m=10

* ib1 sink, 250 nA
xm1c ib1 iref tap1 vss sg13_lv_nmos w=2u l=10u ng=1 m=5 $ five units
xm1a tap1 mirror sink1 vss sg13_lv_nmos w=2u l=10u ng=1 m=5 $ five units of the 20 um mirror
xm1b sink1 mirror vss vss sg13_lv_nmos w=2u l=10u ng=1 m=5

* ib2 sink, 100 nA
xm2c ib2 iref tap2 vss sg13_lv_nmos w=2u l=10u ng=1 m=2 $ two units
xm2a tap2 mirror sink2 vss sg13_lv_nmos w=2u l=10u ng=1 m=2 $ two units of the 20 um mirror
xm2b sink2 mirror vss vss sg13_lv_nmos w=2u l=10u ng=1 m=2

* estimated wire loads
xw1 iref vss cparasitic c=30f
xw2 mirror vss cparasitic c=10f
xw3 ib1 vss cparasitic c=25f
xw4 ib2 vss cparasitic c=40f
.ends bias
