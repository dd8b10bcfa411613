* lpf: pmos source followers loaded by cmim, corner set by the ilpf current
.subckt lpf inp inn outp outn ilpf vdd vss

* Every device longer than 10 um is a stack of equal segments on one gate, lettered from its drain.

* mirror from ilpf
* Stacked diodes with the pin as the cascode gate rail, so the 10 nA survives the
* 0.4 V difference between pin and pbias. The pin cascode is denser than the
* turning cascode, which holds turnmid above pinmid, and the input diode is
* dense enough to keep pinmid low even at ff_hot.
xmcpina ilpf ilpf cpin1 vss sg13_lv_nmos w=0.2u l=10u ng=1 $ dense cascode diode sets the rail
xmcpinb cpin1 ilpf cpin2 vss sg13_lv_nmos w=0.2u l=10u ng=1
xmcpinc cpin2 ilpf cpin3 vss sg13_lv_nmos w=0.2u l=10u ng=1
xmcpind cpin3 ilpf pinmid vss sg13_lv_nmos w=0.2u l=10u ng=1
xmpina pinmid pinmid pin1 vss sg13_lv_nmos w=0.3u l=10u ng=1 $ input diode, moderate inversion at 10 nA
xmpinb pin1 pinmid vss vss sg13_lv_nmos w=0.3u l=10u ng=1
xmcturn pbias ilpf turnmid vss sg13_lv_nmos w=0.3u l=10u ng=1 $ less dense than xmcpin
xmturna turnmid pinmid turn1 vss sg13_lv_nmos w=0.3u l=10u ng=1 $ matches xmpina
xmturnb turn1 pinmid vss vss sg13_lv_nmos w=0.3u l=10u ng=1
xmpdiodea pbias pbias pdiode1 vdd sg13_lv_pmos w=0.3u l=10u ng=1 $ 30 um, strong inversion keeps the source noise low
xmpdiodeb pdiode1 pbias pdiode2 vdd sg13_lv_pmos w=0.3u l=10u ng=1
xmpdiodec pdiode2 pbias vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1
xmsrcpa outp pbias srcp1 vdd sg13_lv_pmos w=0.3u l=10u ng=1 $ matches xmpdiodea, 10 nA
xmsrcpb srcp1 pbias srcp2 vdd sg13_lv_pmos w=0.3u l=10u ng=1
xmsrcpc srcp2 pbias vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1
xmsrcna outn pbias srcn1 vdd sg13_lv_pmos w=0.3u l=10u ng=1 $ matches xmpdiodea, 10 nA
xmsrcnb srcn1 pbias srcn2 vdd sg13_lv_pmos w=0.3u l=10u ng=1
xmsrcnc srcn2 pbias vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1

* followers, wells tied to their sources
xmfolp vss inp outp outp sg13_lv_pmos w=16u l=8u ng=2 $ 16 um by 8 um against flicker, weak inversion leaves headroom for xmsrcpa
xmfoln vss inn outn outn sg13_lv_pmos w=16u l=8u ng=2 $ matches xmfolp

* filter capacitors, C1b of amp2 adds 2.0 pF to each
xcp outp vss cap_cmim w=42u l=42u $ 2.7 pF, centers the corner between ss_hot and ff_cold
xcn outn vss cap_cmim w=42u l=42u $ matches xcp

* estimated wire loads
xwoutp outp vss cparasitic c=5f
xwoutn outn vss cparasitic c=5f
xwpbias pbias vss cparasitic c=3f
.ends lpf
