* supply: vsrc behind 10 Ohm and 5 nH, shared with the logic
* logic: 2 mA triangles, 20 ns wide, every 10 us; vmeas carries the channel's own current
* a deck that leaves the logic out sets logic_amps=0 after this include
.param logic_amps=2m
rsup vsrc vs1 10
lsup vs1 vdd 5n
ilogic vdd 0 pulse(0 {logic_amps} 1u 10n 10n 0 10u)
vmeas vdd vddc 0

* reference currents from the chip's generators
iiref vddc iref 500n
iilpf vddc ilpf 10n
