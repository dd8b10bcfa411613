* ota2: folded-cascode OTA with thick-oxide input pair and continuous-time CMFB
.subckt ota2 inp inn outp outn senp senn shp shn ib vdd vss

* bias rails from ib
* xmbn is a plain diode. A cascode above it, at the fold voltage, could not stay
* in saturation at ff_hot, where biasn is only 0.26 V.
xmbias ib ib vdd vdd sg13_lv_pmos w=4u l=16u ng=1 $ pmos unit, 100 nA at 0.4 uA/sq for a small vdsat
xmbp biasn ib vdd vdd sg13_lv_pmos w=4u l=16u ng=1 $ one unit into the nmos diode
xmbn biasn biasn vss vss sg13_lv_nmos w=0.5u l=32u ng=1 m=2 $ nmos unit cell, 50 nA

* cascode gates
xmcnp cascn ib vdd vdd sg13_lv_pmos w=2u l=16u ng=1 $ half unit, 53 nA
xmcnd cascn cascn vss vss sg13_lv_nmos w=0.15u l=50u ng=1 $ low W/L puts the folds 63 mV to 120 mV over vdsat
xmcpn cascp biasn vss vss sg13_lv_nmos w=0.5u l=32u ng=1 $ one unit, 51 to 54 nA
xmcpd cascp cascp vdd vdd sg13_lv_pmos w=0.3u l=30u ng=1 $ low W/L sets top headroom

* input pair
xmtail tail ib vdd vdd sg13_lv_pmos w=4u l=16u ng=1 m=12 $ twelve units, 1.2 uA
xminp foldn inp tail tail sg13_hv_pmos w=100u l=3u ng=10 $ thick oxide, no gate leakage onto X2
xminn foldp inn tail tail sg13_hv_pmos w=100u l=3u ng=10 $ matches xminp

* folded branches
xmsinkp foldp biasn vss vss sg13_lv_nmos w=0.5u l=32u ng=1 m=20 $ twenty units, 1.0 uA
xmsinkn foldn biasn vss vss sg13_lv_nmos w=0.5u l=32u ng=1 m=20 $ matches xmsinkp
xmcasnp outp cascn foldp vss sg13_lv_nmos w=4u l=1u ng=1 $ weak inversion, low headroom
xmcasnn outn cascn foldn vss sg13_lv_nmos w=4u l=1u ng=1 $ matches xmcasnp
xmcaspp outp cascp topp vdd sg13_lv_pmos w=4u l=1u ng=1 $ weak inversion, low headroom
xmcaspn outn cascp topn vdd sg13_lv_pmos w=4u l=1u ng=1 $ matches xmcaspp
xmtopp topp ib vdd vdd sg13_lv_pmos w=4u l=16u ng=1 m=3 $ fixed share, 0.3 uA
xmtopn topn ib vdd vdd sg13_lv_pmos w=4u l=16u ng=1 m=3 $ matches xmtopp
xmcmp topp cmctl vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=3 $ CMFB share, 0.09 to 0.10 uA
xmcmn topn cmctl vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=3 $ matches xmcmp

* common-mode reference
* A diode pair plus a wide follower adds a PTAT step to one threshold, which keeps vref
* near 0.5 V over temperature and leaves only one threshold of process spread.
xmrefp stack ib vdd vdd sg13_lv_pmos w=2u l=16u ng=1 $ half unit, 53 nA
xmrefa stack stack base vss sg13_lv_nmos w=1u l=40u ng=1 $ high density for the PTAT step
xmrefc base base vss vss sg13_lv_nmos w=1u l=30u ng=1 $ bottom diode, weak inversion
xmreff vdd stack vref vss sg13_lv_nmos w=20u l=1u ng=1 $ low density follower
xmrefs vref biasn vss vss sg13_lv_nmos w=0.5u l=64u ng=1 $ half unit, 28 to 30 nA

* common-mode feedback
xmcmtp cmtailp biasn vss vss sg13_lv_nmos w=0.5u l=32u ng=1 m=3 $ 150 nA per pair
xmcmtn cmtailn biasn vss vss sg13_lv_nmos w=0.5u l=32u ng=1 m=3 $ matches xmcmtp
xmsensp cmsense senp cmtailp vss sg13_lv_nmos w=2u l=4u ng=1 $ weak inversion, tails keep 0.25 V at ss_cold
xmrefsp cmctl vref cmtailp vss sg13_lv_nmos w=2u l=4u ng=1 $ matches xmsensp
xmsensn cmsense senn cmtailn vss sg13_lv_nmos w=2u l=4u ng=1 $ matches xmsensp
xmrefsn cmctl vref cmtailn vss sg13_lv_nmos w=2u l=4u ng=1 $ matches xmsensp
xmsensd cmsense cmsense vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=4 $ dummy load keeps the pairs balanced
xmctld cmctl cmctl vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=4 $ 4:3 to xmcmp and xmcmn

* level shifters for the pseudo-resistor return
* The sinks run in weak inversion from their own diode, so they stay saturated at
* X2 = 0.19 V, where the pair tail still keeps 0.20 V at ss_cold.
xmpw bsink ib vdd vdd sg13_lv_pmos w=1u l=16u ng=1 $ quarter unit
xmwd bsink bsink vss vss sg13_lv_nmos w=2u l=8u ng=1 $ weak inversion diode
xmshp vdd outp shp vss sg13_lv_nmos w=0.4u l=40u ng=1 $ puts X2 at 0.19 V to 0.26 V
xmshn vdd outn shn vss sg13_lv_nmos w=0.4u l=40u ng=1 $ matches xmshp
xmshsp shp bsink vss vss sg13_lv_nmos w=1.6u l=8u ng=1 $ 20 to 27 nA
xmshsn shn bsink vss vss sg13_lv_nmos w=1.6u l=8u ng=1 $ matches xmshsp

* fixed output load
* The ADC removes its 2 pF every hold phase, and this cap holds the CMFB phase margin there.
xcoutp outp vss cap_cmim w=14u l=14u $ 0.29 pF
xcoutn outn vss cap_cmim w=14u l=14u $ 0.29 pF

* estimated wire loads
xwoutp outp vss cparasitic c=8f
xwoutn outn vss cparasitic c=8f
xwfoldp foldp vss cparasitic c=3f
xwfoldn foldn vss cparasitic c=3f
xwtail tail vss cparasitic c=3f
xwbiasn biasn vss cparasitic c=5f
xwib ib vss cparasitic c=5f
xwcmctl cmctl vss cparasitic c=3f
.ends ota2
