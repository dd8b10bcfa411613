* run at tt
.param vdd=1.2
.param tramp=10u tsettle=710u
