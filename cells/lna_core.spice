* lna_core: thick-oxide input pair and T-capacitor array of stage 1, as drawn by layout/lna_core.py
.subckt lna_core inp inn xp xn tp tn outp outn tail dp dn vss

* input pair, fifteen 10-finger instances a side
xm1 dp xp tail tail sg13_hv_pmos w=100u l=1.25u ng=10 m=15 $ 1500 um by 1.25 um against flicker, W/L 1200 for weak inversion
xm2 dn xn tail tail sg13_hv_pmos w=100u l=1.25u ng=10 m=15 $ matches xm1
xmd tail tail tail tail sg13_hv_pmos w=10u l=1.25u ng=1 m=4 $ one finger at each row end, so the outer fingers see the same edge

* input capacitors, in 0.2 pF units (11.5 um square)
xc1p xp inp cap_cmim w=11.5u l=11.5u m=50 $ 10 pF
xc1n xn inn cap_cmim w=11.5u l=11.5u m=50 $ 10 pF

* T network, in the same units; the 63 dummy units have both plates on vss and are left out
xc2p xp tp cap_cmim w=11.5u l=11.5u m=5 $ 1 pF
xc2n xn tn cap_cmim w=11.5u l=11.5u m=5 $ 1 pF
xc3p tp outn cap_cmim w=11.5u l=11.5u m=5 $ 1 pF
xc3n tn outp cap_cmim w=11.5u l=11.5u m=5 $ 1 pF
xc4p tp tn cap_cmim w=11.5u l=11.5u m=2 $ half of the 0.8 pF bridge, top plate on tp
xc4n tn tp cap_cmim w=11.5u l=11.5u m=2 $ other half, top plate on tn
.ends lna_core
