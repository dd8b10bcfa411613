fieldpotential-amp loop gains of both OTAs, differential and common mode
.include ../cells/bias.spice
.include ../cells/pseudores.spice
.include ../cells/lna_core.spice
.include ../cells/ota1.spice
.include ../cells/lpf.spice
.include ../cells/ota2.spice
.include ../cells/lna.spice
.include ../cells/amp2.spice
.include ../cells/channel.spice
.include include/supply.sp
.include include/electrode.sp
.include include/load.sp
.include include/settle_low.sp
.include include/anchor_def.sp
.include include/anchor.sp
.include include/guess.sp
.include include/guess_shift.sp
.include include/wells_def.sp
.include include/wells.sp

* The loops are read from 1 kHz, where 1e-12 S on a node is a millionth of what its capacitors carry, so the
* simulator's default gmin and a 1e12 Ohm path from every node to ground change no loop, and the operating
* point comes easier than with 1e-15 S. Newton gives up after 50 iterations and steps gmin at once.
.option gmin=1e-12 rshunt=1e12 itl1=50

vsup vsrc 0 {vdd}
vsig sig 0 dc 0 ac 1

* the channel drawn out of its parents to reach the break points
* each break: a series voltage probe (load side minus driver side) and a current injected on the driver side
xbias iref ib1 ib2 vddc 0 bias

* stage 1, as in lna
xcore inp inn xp xn tp tn s1p s1n tail dp dn 0 lna_core
xota1 dp dn tail d1p d1n c1p c1n shp shn ib1 vddc 0 ota1
xrxp xp shn settle 0 pseudores
xrtp tp shn settle 0 pseudores
xrxn xn shp settle 0 pseudores
xrtn tn shp settle 0 pseudores

vlna_dm_p s1p d1p dc 0 ac 0
vlna_dm_n s1n d1n dc 0 ac 0
ilna_dm_p 0 d1p dc 0 ac 0
ilna_dm_n 0 d1n dc 0 ac 0
vlna_cm_p c1p d1p dc 0 ac 0
vlna_cm_n c1n d1n dc 0 ac 0
ilna_cm_p 0 d1p dc 0 ac 0
ilna_cm_n 0 d1n dc 0 ac 0

xlpf s1p s1n fp fn ilpf vddc 0 lpf

* stage 2, as in amp2
xc1p fp x2p cap_cmim w=36.46u l=36.46u
xc1n fn x2n cap_cmim w=36.46u l=36.46u
xcfp outn x2p cap_cmim w=18.2u l=18.2u
xcfn outp x2n cap_cmim w=18.2u l=18.2u
xota2 x2p x2n d2p d2n c2p c2n sh2p sh2n ib2 vddc 0 ota2
xrp x2p sh2n settle 0 pseudores
xrn x2n sh2p settle 0 pseudores
xw1 x2p 0 cparasitic c=5f
xw2 x2n 0 cparasitic c=5f

* dc anchors of the copy, as in anchor.sp
xcopyanchor1 xp shn xrxp.n1 xrxp.n2 xrxp.n3 xrxp.stack1 xrxp.stack2 xrxp.stack3 xrxp.stack4 anchor
xcopyanchor2 tp shn xrtp.n1 xrtp.n2 xrtp.n3 xrtp.stack1 xrtp.stack2 xrtp.stack3 xrtp.stack4 anchor
xcopyanchor3 xn shp xrxn.n1 xrxn.n2 xrxn.n3 xrxn.stack1 xrxn.stack2 xrxn.stack3 xrxn.stack4 anchor
xcopyanchor4 tn shp xrtn.n1 xrtn.n2 xrtn.n3 xrtn.stack1 xrtn.stack2 xrtn.stack3 xrtn.stack4 anchor
xcopyanchor5 x2p sh2n xrp.n1 xrp.n2 xrp.n3 xrp.stack1 xrp.stack2 xrp.stack3 xrp.stack4 anchor
xcopyanchor6 x2n sh2p xrn.n1 xrn.n2 xrn.n3 xrn.stack1 xrn.stack2 xrn.stack3 xrn.stack4 anchor

* first guess for the copy's returns, as in anchor.sp
.nodeset v(shn)=0.2 v(shp)=0.2 v(sh2n)=0.2 v(sh2p)=0.2 v(xota1.upp)=0.75 v(xota1.upn)=0.75

* well junctions of the copy, as in wells.sp
xcopywells1 shn 0 pseudores_well
xcopywells2 shn 0 pseudores_well
xcopywells3 shp 0 pseudores_well
xcopywells4 shp 0 pseudores_well
xcopywells5 sh2n 0 pseudores_well
xcopywells6 sh2p 0 pseudores_well
xcopywells7 tail 0 lna_pair_well
xcopywells8 xota2.tail 0 ota2_pair_well

vamp2_dm_p outp d2p dc 0 ac 0
vamp2_dm_n outn d2n dc 0 ac 0
iamp2_dm_p 0 d2p dc 0 ac 0
iamp2_dm_n 0 d2n dc 0 ac 0
vamp2_cm_p c2p d2p dc 0 ac 0
vamp2_cm_n c2n d2n dc 0 ac 0
iamp2_cm_p 0 d2p dc 0 ac 0
iamp2_cm_n 0 d2n dc 0 ac 0

* the channel itself beside the copy, with its own electrodes, references and load
* A copy that no longer matches lna and amp2 shows as a difference of their responses.
xelectroded sig inpd innd electrode
xdut inpd innd refp refn irefd ilpfd settle vddc 0 channel
iirefd vddc irefd 500n
iilpfd vddc ilpfd 10n
rsmprefp refp smprefp {rsample}
rsmprefn refn smprefn {rsample}
xcsmprefp smprefp 0 cap_cmim w=36.46u l=36.46u
xcsmprefn smprefn 0 cap_cmim w=36.46u l=36.46u

.control
set wr_singlescale
set wr_vecnames

* The copy is compared with the channel down to 0.1 Hz, where 1e12 Ohm on every node is not small: with it
* both peaked near 60 dB at 0.1 Hz, where the ac bench gives 42.9 dB, and they parted by 2.27 dB at tt and
* 0.44 dB at ff_hot. That comparison therefore runs with 1e15 Ohm and 1e-15 S, as in the ac bench (0.04 dB
* at tt), and the loops after it with the deck's options.
option gmin=1e-15 rshunt=1e15
op
* output common mode of both
* The anchors hold X on its return in any state of the loops, so the state is judged at the outputs. A
* transient fallback or a common-mode loop settled in a wrong state moves them out of the port's window.
let outcm_v = (v(outp)+v(outn))/2
let refcm_v = (v(refp)+v(refn))/2
echo "outcm_v = $&outcm_v"
if outcm_v < 0.45 or outcm_v > 0.55 or refcm_v < 0.45 or refcm_v > 0.55
  echo "Error: no dc operating point in the normal state: output common modes $&outcm_v V and $&refcm_v V"
end

* Each break is driven by changing its source's ac value in place. Each ac analysis still finds its own
* operating point, and in the logs of the runs each one stepped gmin to find it.

* closed-loop response of the copy against the channel, every break closed
ac dec 10 0.1 1meg
let copy_db = db(v(outp)-v(outn))
let channel_db = db(v(refp)-v(refn))
let copy_error_db = vecmax(abs(copy_db - channel_db))
echo "copy_error_db = $&copy_error_db"
alter @vsig[acmag] = 0
option gmin=1e-12 rshunt=1e12

* stage 1, differential: voltage, then current injection
alter @vlna_dm_p[acmag] = 1
alter @vlna_dm_n[acmag] = -1
ac dec 20 1k 1g
let tv = -(v(d1p)-v(d1n))/(v(s1p)-v(s1n))
wrdata lna_dm_tv tv
alter @vlna_dm_p[acmag] = 0
alter @vlna_dm_n[acmag] = 0
alter @ilna_dm_p[acmag] = 1
alter @ilna_dm_n[acmag] = -1
ac dec 20 1k 1g
let ti = 2/(i(vlna_dm_n)-i(vlna_dm_p)) - 1
wrdata lna_dm_ti ti
alter @ilna_dm_p[acmag] = 0
alter @ilna_dm_n[acmag] = 0

* stage 1, common mode
alter @vlna_cm_p[acmag] = 1
alter @vlna_cm_n[acmag] = 1
ac dec 20 1k 1g
let tv = -(v(d1p)+v(d1n))/(v(c1p)+v(c1n))
wrdata lna_cm_tv tv
alter @vlna_cm_p[acmag] = 0
alter @vlna_cm_n[acmag] = 0
alter @ilna_cm_p[acmag] = 1
alter @ilna_cm_n[acmag] = 1
ac dec 20 1k 1g
let ti = 2/(-i(vlna_cm_p)-i(vlna_cm_n)) - 1
wrdata lna_cm_ti ti
alter @ilna_cm_p[acmag] = 0
alter @ilna_cm_n[acmag] = 0

* stage 2 with the sampling capacitors, then in the hold phase without them
foreach load connected open
  alter @vamp2_dm_p[acmag] = 1
  alter @vamp2_dm_n[acmag] = -1
  ac dec 20 1k 1g
  let tv = -(v(d2p)-v(d2n))/(v(outp)-v(outn))
  wrdata amp2_dm_tv_$load tv
  alter @vamp2_dm_p[acmag] = 0
  alter @vamp2_dm_n[acmag] = 0
  alter @iamp2_dm_p[acmag] = 1
  alter @iamp2_dm_n[acmag] = -1
  ac dec 20 1k 1g
  let ti = 2/(i(vamp2_dm_n)-i(vamp2_dm_p)) - 1
  wrdata amp2_dm_ti_$load ti
  alter @iamp2_dm_p[acmag] = 0
  alter @iamp2_dm_n[acmag] = 0

  alter @vamp2_cm_p[acmag] = 1
  alter @vamp2_cm_n[acmag] = 1
  ac dec 20 1k 1g
  let tv = -(v(d2p)+v(d2n))/(v(c2p)+v(c2n))
  wrdata amp2_cm_tv_$load tv
  alter @vamp2_cm_p[acmag] = 0
  alter @vamp2_cm_n[acmag] = 0
  alter @iamp2_cm_p[acmag] = 1
  alter @iamp2_cm_n[acmag] = 1
  ac dec 20 1k 1g
  let ti = 2/(-i(vamp2_cm_p)-i(vamp2_cm_n)) - 1
  wrdata amp2_cm_ti_$load ti
  alter @iamp2_cm_p[acmag] = 0
  alter @iamp2_cm_n[acmag] = 0

  * the second pass is the hold phase: the sampling resistors carry no dc current, so the solution stands
  alter rsmpp = 1e9
  alter rsmpn = 1e9
  alter rsmprefp = 1e9
  alter rsmprefn = 1e9
end
.endc
.end
