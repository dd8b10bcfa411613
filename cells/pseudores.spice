* pseudores: four-pmos pseudo-resistor from a teraohm node to its return, with a thick-oxide reset switch
.subckt pseudores a b settle vss

* pmos chain, gates and wells on the return
* The wells sit on b, which the level-shift follower drives, so their leakage to the substrate never
* reaches a. The gates sit on b too, because a gate on an inner node puts its gate-to-well capacitance
* there and shorts that node to b from about 10 Hz, which brings back the noise of the first device alone.
* Note that the chain is not symmetric. At 50 mV it conducts about three times more with a above b than
* below, so a large output swing pulls X down a little (7 mV at 36 mV amplitude, ff_hot).
xm1 a b n1 b sg13_lv_pmos w=0.15u l=800u ng=1 $ longest next to a, keeps the leakage of the inner diffusions away from it
xm2 mid b n1 b sg13_lv_pmos w=0.15u l=400u ng=1 $ xm2 to xm4 fill a second 800 um row
xm3 mid b n2 b sg13_lv_pmos w=0.15u l=200u ng=1 $ short, behind xm1
xm4 b b n2 b sg13_lv_pmos w=0.15u l=200u ng=1 $ matches xm3

* reset switch, two in series
xs1 a settle stack vss sg13_hv_nmos w=0.3u l=5u ng=1 $ 10 um in all, 11x the pseudo-resistance at 0.05 V and ff_hot
xs2 stack settle b vss sg13_hv_nmos w=0.3u l=5u ng=1 $ halves the model's fixed 1e-15 S, which caps one device at 1e15 Ohm

* estimated wire loads
xwa a vss cparasitic c=1f
xwb b vss cparasitic c=1f
.ends pseudores
