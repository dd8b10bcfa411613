* ota2: folded-cascode OTA with thick-oxide input pair and continuous-time CMFB
.subckt ota2 inp inn outp outn senp senn shp shn ib vdd vss

* Every device longer than 10 um is a stack of equal segments on one gate, lettered from its drain.
* The pmos unit is 4 um by 16 um and the nmos unit 0.5 um by 32 um.

* bias rails from ib
* xmbn is a plain diode. A cascode above it, at the fold voltage, could not stay
* in saturation at ff_hot.
xmbiasa ib ib bias1 vdd sg13_lv_pmos w=4u l=8u ng=1 $ pmos unit, 100 nA at 0.4 uA/sq for a small vdsat
xmbiasb bias1 ib vdd vdd sg13_lv_pmos w=4u l=8u ng=1
xmbpa biasn ib bp1 vdd sg13_lv_pmos w=4u l=8u ng=1 $ one unit into the nmos diode
xmbpb bp1 ib vdd vdd sg13_lv_pmos w=4u l=8u ng=1
xmbna biasn biasn bn1 vss sg13_lv_nmos w=0.5u l=8u ng=1 m=2 $ two nmos units, 50 nA each
xmbnb bn1 biasn bn2 vss sg13_lv_nmos w=0.5u l=8u ng=1 m=2
xmbnc bn2 biasn bn3 vss sg13_lv_nmos w=0.5u l=8u ng=1 m=2
xmbnd bn3 biasn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 m=2

* cascode gates
xmcnpa cascn ib cnp1 vdd sg13_lv_pmos w=2u l=8u ng=1 $ half unit, 53 nA
xmcnpb cnp1 ib vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xmcnda cascn cascn cnd1 vss sg13_lv_nmos w=0.17u l=10u ng=1 $ 60 um, low W/L puts the folds 70 mV to 110 mV over vdsat
xmcndb cnd1 cascn cnd2 vss sg13_lv_nmos w=0.17u l=10u ng=1
xmcndc cnd2 cascn cnd3 vss sg13_lv_nmos w=0.17u l=10u ng=1
xmcndd cnd3 cascn cnd4 vss sg13_lv_nmos w=0.17u l=10u ng=1
xmcnde cnd4 cascn cnd5 vss sg13_lv_nmos w=0.17u l=10u ng=1
xmcndf cnd5 cascn vss vss sg13_lv_nmos w=0.17u l=10u ng=1
xmcpna cascp biasn cpn1 vss sg13_lv_nmos w=0.5u l=8u ng=1 $ one unit, about 51 nA
xmcpnb cpn1 biasn cpn2 vss sg13_lv_nmos w=0.5u l=8u ng=1
xmcpnc cpn2 biasn cpn3 vss sg13_lv_nmos w=0.5u l=8u ng=1
xmcpnd cpn3 biasn vss vss sg13_lv_nmos w=0.5u l=8u ng=1
xmcpda cascp cascp cpd1 vdd sg13_lv_pmos w=0.3u l=10u ng=1 $ 30 um, low W/L sets top headroom
xmcpdb cpd1 cascp cpd2 vdd sg13_lv_pmos w=0.3u l=10u ng=1
xmcpdc cpd2 cascp vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1

* input pair
xmtaila tail ib tail1 vdd sg13_lv_pmos w=4u l=8u ng=1 m=12 $ twelve units, 1.2 uA
xmtailb tail1 ib vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=12
xminp foldn inp tail tail sg13_hv_pmos w=100u l=3u ng=10 $ thick oxide, no gate leakage onto X2
xminn foldp inn tail tail sg13_hv_pmos w=100u l=3u ng=10 $ matches xminp

* folded branches
xmsinkpa foldp biasn sinkp1 vss sg13_lv_nmos w=0.5u l=8u ng=1 m=20 $ twenty units, 1.0 uA
xmsinkpb sinkp1 biasn sinkp2 vss sg13_lv_nmos w=0.5u l=8u ng=1 m=20
xmsinkpc sinkp2 biasn sinkp3 vss sg13_lv_nmos w=0.5u l=8u ng=1 m=20
xmsinkpd sinkp3 biasn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 m=20
xmsinkna foldn biasn sinkn1 vss sg13_lv_nmos w=0.5u l=8u ng=1 m=20 $ matches xmsinkpa
xmsinknb sinkn1 biasn sinkn2 vss sg13_lv_nmos w=0.5u l=8u ng=1 m=20
xmsinknc sinkn2 biasn sinkn3 vss sg13_lv_nmos w=0.5u l=8u ng=1 m=20
xmsinknd sinkn3 biasn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 m=20
xmcasnp outp cascn foldp vss sg13_lv_nmos w=4u l=1u ng=1 $ weak inversion, low headroom
xmcasnn outn cascn foldn vss sg13_lv_nmos w=4u l=1u ng=1 $ matches xmcasnp
xmcaspp outp cascp topp vdd sg13_lv_pmos w=4u l=1u ng=1 $ weak inversion, low headroom
xmcaspn outn cascp topn vdd sg13_lv_pmos w=4u l=1u ng=1 $ matches xmcaspp
xmtoppa topp ib topp1 vdd sg13_lv_pmos w=4u l=8u ng=1 m=3 $ fixed share, 0.3 uA
xmtoppb topp1 ib vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=3
xmtopna topn ib topn1 vdd sg13_lv_pmos w=4u l=8u ng=1 m=3 $ matches xmtoppa
xmtopnb topn1 ib vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=3
xmcmp topp cmctl vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=3 $ CMFB share, 0.09 to 0.10 uA
xmcmn topn cmctl vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=3 $ matches xmcmp

* common-mode reference
* A diode pair plus a wide follower adds a PTAT step to one threshold, which keeps vref
* near 0.5 V over temperature and leaves only one threshold of process spread.
xmrefpa stack ib refp1 vdd sg13_lv_pmos w=2u l=8u ng=1 $ half unit, 53 nA
xmrefpb refp1 ib vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xmrefaa stack stack refa1 vss sg13_lv_nmos w=1u l=10u ng=1 $ 40 um, high density for the PTAT step
xmrefab refa1 stack refa2 vss sg13_lv_nmos w=1u l=10u ng=1
xmrefac refa2 stack refa3 vss sg13_lv_nmos w=1u l=10u ng=1
xmrefad refa3 stack base vss sg13_lv_nmos w=1u l=10u ng=1
xmrefca base base refc1 vss sg13_lv_nmos w=1u l=10u ng=1 $ 30 um bottom diode, weak inversion
xmrefcb refc1 base refc2 vss sg13_lv_nmos w=1u l=10u ng=1
xmrefcc refc2 base vss vss sg13_lv_nmos w=1u l=10u ng=1
xmreff vdd stack vref vss sg13_lv_nmos w=8u l=1u ng=1 $ low density follower, one finger sets vref
xmrefsa vref biasn refs1 vss sg13_lv_nmos w=0.5u l=8u ng=1 $ half unit, 25 nA
xmrefsb refs1 biasn refs2 vss sg13_lv_nmos w=0.5u l=8u ng=1
xmrefsc refs2 biasn refs3 vss sg13_lv_nmos w=0.5u l=8u ng=1
xmrefsd refs3 biasn refs4 vss sg13_lv_nmos w=0.5u l=8u ng=1
xmrefse refs4 biasn refs5 vss sg13_lv_nmos w=0.5u l=8u ng=1
xmrefsf refs5 biasn refs6 vss sg13_lv_nmos w=0.5u l=8u ng=1
xmrefsg refs6 biasn refs7 vss sg13_lv_nmos w=0.5u l=8u ng=1
xmrefsh refs7 biasn vss vss sg13_lv_nmos w=0.5u l=8u ng=1

* common-mode feedback
xmcmtpa cmtailp biasn cmtp1 vss sg13_lv_nmos w=0.5u l=8u ng=1 m=3 $ 150 nA per pair
xmcmtpb cmtp1 biasn cmtp2 vss sg13_lv_nmos w=0.5u l=8u ng=1 m=3
xmcmtpc cmtp2 biasn cmtp3 vss sg13_lv_nmos w=0.5u l=8u ng=1 m=3
xmcmtpd cmtp3 biasn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 m=3
xmcmtna cmtailn biasn cmtn1 vss sg13_lv_nmos w=0.5u l=8u ng=1 m=3 $ matches xmcmtpa
xmcmtnb cmtn1 biasn cmtn2 vss sg13_lv_nmos w=0.5u l=8u ng=1 m=3
xmcmtnc cmtn2 biasn cmtn3 vss sg13_lv_nmos w=0.5u l=8u ng=1 m=3
xmcmtnd cmtn3 biasn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 m=3
xmsensp cmsense senp cmtailp vss sg13_lv_nmos w=2u l=4u ng=1 $ weak inversion, tails keep 0.25 V at ss_cold
xmrefsp cmctl vref cmtailp vss sg13_lv_nmos w=2u l=4u ng=1 $ matches xmsensp
xmsensn cmsense senn cmtailn vss sg13_lv_nmos w=2u l=4u ng=1 $ matches xmsensp
xmrefsn cmctl vref cmtailn vss sg13_lv_nmos w=2u l=4u ng=1 $ matches xmsensp
xmsensd cmsense cmsense vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=4 $ dummy load keeps the pairs balanced
xmctld cmctl cmctl vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 m=4 $ 4:3 to xmcmp and xmcmn

* level shifters for the pseudo-resistor return
* The sinks run in weak inversion from their own diode, so they stay saturated at
* X2 = 0.16 V, where the pair tail still keeps 0.22 V at ss_cold.
xmpwa bsink ib pw1 vdd sg13_lv_pmos w=1u l=8u ng=1 $ quarter unit
xmpwb pw1 ib vdd vdd sg13_lv_pmos w=1u l=8u ng=1
xmwd bsink bsink vss vss sg13_lv_nmos w=2u l=8u ng=1 $ weak inversion diode
xmshpa vdd outp shp1 vss sg13_lv_nmos w=0.4u l=10u ng=1 $ 40 um, puts X2 at 0.16 V to 0.23 V
xmshpb shp1 outp shp2 vss sg13_lv_nmos w=0.4u l=10u ng=1
xmshpc shp2 outp shp3 vss sg13_lv_nmos w=0.4u l=10u ng=1
xmshpd shp3 outp shp vss sg13_lv_nmos w=0.4u l=10u ng=1
xmshna vdd outn shn1 vss sg13_lv_nmos w=0.4u l=10u ng=1 $ matches xmshpa
xmshnb shn1 outn shn2 vss sg13_lv_nmos w=0.4u l=10u ng=1
xmshnc shn2 outn shn3 vss sg13_lv_nmos w=0.4u l=10u ng=1
xmshnd shn3 outn shn vss sg13_lv_nmos w=0.4u l=10u ng=1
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
