.subckt adc_load inp inn vcm ck rst vdda vssa

* ck buffer
xk1n kb ck vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ light load on the 50 ohm source
xk1p kb ck vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for equal edges
xk2n ke kb vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1 $ two 24 um bottom plate gates
xk2p ke kb vdda vdda sg13_lv_pmos w=8u l=0.13u ng=1 $ twice the nmos

* rst buffer
xr1n rb rst vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ light load on the 50 ohm source
xr1p rb rst vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos

* track gate split
xsun su rb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xsup su rb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
xsvn sv vdda rb vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ always-on gate, matches the inverting leg delay
xsvp sv vssa rb vdda sg13_lv_pmos w=2u l=0.13u ng=1
xskn1 sv su vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper, a third of the legs, pulls the edges together
xskp1 sv su vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xskn2 su sv vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xskp2 su sv vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1

* track gate drivers
xgn tg su vssa vssa sg13_lv_nmos w=6u l=0.13u ng=1 $ two 48 um nmos gates
xgp tg su vdda vdda sg13_lv_pmos w=12u l=0.13u ng=2 $ twice the nmos
xgbn tgb sv vssa vssa sg13_lv_nmos w=6u l=0.13u ng=1 $ two 48 um pmos gates
xgbp tgb sv vdda vdda sg13_lv_pmos w=12u l=0.13u ng=2 $ twice the nmos

* reset delay chain
xl1n l1 tgb vssa vssa sg13_lv_nmos w=0.5u l=0.4u ng=1 $ long channel, the track gates open before the reset closes
xl1p l1 tgb vdda vdda sg13_lv_pmos w=1u l=0.4u ng=1
xl2n l2 l1 vssa vssa sg13_lv_nmos w=0.5u l=0.4u ng=1
xl2p l2 l1 vdda vdda sg13_lv_pmos w=1u l=0.4u ng=1
xl3n rdb l2 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ four reset gates
xl3p rdb l2 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos
xl4n rd rdb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ four reset gates
xl4p rd rdb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos

* track gates, open at the start of rst, after the bottom plates
xtpn inp tg topp vssa sg13_lv_nmos w=48u l=0.13u ng=6 $ wide because both halves are near threshold at mid swing at ss_cold; their charge lands in rst
xtpp inp tgb topp vdda sg13_lv_pmos w=48u l=0.13u ng=6 $ carries the upper half of the swing
xtnn inn tg topn vssa sg13_lv_nmos w=48u l=0.13u ng=6
xtnp inn tgb topn vdda sg13_lv_pmos w=48u l=0.13u ng=6

* bottom plate switches
* open on the fall of ck, their charge does not depend on the signal
xbp botp ke vcm vssa sg13_lv_nmos w=24u l=0.13u ng=3 $ in series with the track gates, vgs only 0.54 v at 1.08 v
xbn botn ke vcm vssa sg13_lv_nmos w=24u l=0.13u ng=3

* reset switches
xrtp topp rd vcm vssa sg13_lv_nmos w=4u l=0.13u ng=1 $ 8 kohm at ss_cold, 47 ns is 11 time constants
xrbp botp rd vcm vssa sg13_lv_nmos w=4u l=0.13u ng=1
xrtn topn rd vcm vssa sg13_lv_nmos w=4u l=0.13u ng=1
xrbn botn rd vcm vssa sg13_lv_nmos w=4u l=0.13u ng=1

* sampling capacitors
xcp1 topp botp cap_cmim w=12.9u l=12.9u $ 2 units a side, plus plate on the track gate side
xcp2 topp botp cap_cmim w=12.9u l=12.9u
xcn1 topn botn cap_cmim w=12.9u l=12.9u
xcn2 topn botn cap_cmim w=12.9u l=12.9u

* bottom plate estimates
xbpp botp vssa cparasitic c=12f $ 2 units of 166 um2 at 0.02 ff/um2 plus 2 ff of fringe each
xbpn botn vssa cparasitic c=12f

* wire estimates
xwtp topp vssa cparasitic c=10f $ 80 um of metal3 to the track gates
xwtn topn vssa cparasitic c=10f
xwbp botp vssa cparasitic c=5f $ 40 um of metal2 to the bottom switch
xwbn botn vssa cparasitic c=5f

.ends adc_load
