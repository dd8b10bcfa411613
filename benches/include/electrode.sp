* electrode pair: 100 kOhm a side, 50 mV offset, 0.6 V common mode
* the bench drives node sig with the differential signal; noisy=0 drops the electrode's own noise
.param noisy=1 accm=0
.subckt electrode sig inp inn
vecm ecm 0 dc 0.6 ac {accm}
eelp elp1 ecm sig 0 0.5
eeln eln1 ecm sig 0 -0.5
voffp elp elp1 25m
voffn eln eln1 -25m
relp elp inp 100k noisy={noisy}
reln eln inn 100k noisy={noisy}
.ends electrode
xelectrode sig inp inn electrode
