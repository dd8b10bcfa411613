* run at ss_cold
.param vdd=1.08
.param tramp=10u tsettle=710u
