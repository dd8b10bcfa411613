* lpf: pmos source followers loaded by cmim, corner set by the ilpf current
.subckt lpf inp inn outp outn ilpf vdd vss

* mirror from ilpf
* Stacked diodes with the pin as the cascode gate rail, so the 5 nA survives the
* 0.4 V difference between pin and pbias. The pin cascode is denser than the
* turning cascode, which holds turnmid 55 mV to 125 mV above pinmid, and the
* input pair is dense enough to keep pinmid at 0.13 V even at ff_hot.
xmpinc ilpf ilpf pinmid vss sg13_lv_nmos w=0.15u l=80u ng=1 $ dense cascode diode sets the rail
xmpin pinmid pinmid vss vss sg13_lv_nmos w=0.3u l=40u ng=1 $ input diode, moderate inversion at 5 nA
xmturnc pbias ilpf turnmid vss sg13_lv_nmos w=1u l=40u ng=1 $ 13x less dense than xmpinc
xmturn turnmid pinmid vss vss sg13_lv_nmos w=0.3u l=40u ng=1 $ matches xmpin, 5.06 nA to 5.13 nA
xmpdiode pbias pbias vdd vdd sg13_lv_pmos w=1u l=20u ng=1 $ long for matching at 5 nA
xmsrcp outp pbias vdd vdd sg13_lv_pmos w=1u l=20u ng=1 $ matches xmpdiode, 5 nA
xmsrcn outn pbias vdd vdd sg13_lv_pmos w=1u l=20u ng=1 $ matches xmpdiode, 5 nA

* followers, wells tied to their sources
xmfolp vss inp outp outp sg13_lv_pmos w=4u l=4u ng=1 $ weak inversion, leaves headroom for xmsrcp
xmfoln vss inn outn outn sg13_lv_pmos w=4u l=4u ng=1 $ matches xmfolp

* filter capacitors, C1b of amp2 adds 2.0 pF to each
xcp outp vss cap_cmim w=15u l=15u $ 0.34 pF, centers the corner between ss_hot and ff_cold
xcn outn vss cap_cmim w=15u l=15u $ matches xcp

* estimated wire loads
xwoutp outp vss cparasitic c=5f
xwoutn outn vss cparasitic c=5f
xwpbias pbias vss cparasitic c=3f
.ends lpf
