* supply: vsrc behind 10 Ohm and 5 nH, shared with the logic
* logic: 2 mA triangles, 20 ns wide, every 10 us; vmeas carries the channel's own current
rsup vsrc vs1 10
lsup vs1 vdd 5n
ilogic vdd 0 pulse(0 2m 1u 10n 10n 0 10u)
vmeas vdd vddc 0

* reference currents from the chip's generators
iiref vddc iref 500n
iilpf vddc ilpf 10n
