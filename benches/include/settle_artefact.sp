* power-up: 10 us supply ramp, settle high from the ramp for tsettle, and again from the artefact's start
* until tsettle after its end; 2 ns edges, 1 kOhm driver
.param tramp=10u tsettle=710u tartefact=1.5m tstim=200u
vsup vsrc 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vsettle sdrv 0 dc {vdd} pwl(0 0 {tramp} {vdd} {tsettle} {vdd} {tsettle+2n} 0 {tartefact} 0 {tartefact+2n} {vdd}
+ {tartefact+tstim+tsettle} {vdd} {tartefact+tstim+tsettle+2n} 0)
rsettle sdrv settle 1k
