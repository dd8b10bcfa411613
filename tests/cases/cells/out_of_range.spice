* out_of_range: a test case with five devices outside the kit's range and one inside
.subckt out_of_range a b vdd vss
xgood a b vss vss sg13_lv_nmos w=20u l=10u ng=2
xlong a b vss vss sg13_lv_nmos w=1u l=12u
xwide a b vdd vdd sg13_lv_pmos w=50u l=1u ng=2
xshort a b vdd vdd sg13_hv_pmos w=1u l=0.3u
xnarrow a b vss vss sg13_hv_nmos w=0.2u l=1u
xjoined a b vss vss sg13_lv_nmos w=1u
+ l=11u
.ends out_of_range
