.subckt adc_load inp inn vcm ck rst vdda vssa

* ck buffer
* light load on the 50 ohm source
xk1n kb ck vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
* twice the nmos for equal edges
xk1p kb ck vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
* two 24 um bottom plate gates
xk2n ke kb vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1
* twice the nmos
xk2p ke kb vdda vdda sg13_lv_pmos w=8u l=0.13u ng=1

* rst buffer
* light load on the 50 ohm source
xr1n rb rst vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
* twice the nmos
xr1p rb rst vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1

* track gate split
* inverting leg
xsun su rb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
* inverting leg
xsup su rb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
* always-on gate, matches the inverting leg delay
xsvn sv vdda rb vssa sg13_lv_nmos w=1u l=0.13u ng=1
* always-on gate
xsvp sv vssa rb vdda sg13_lv_pmos w=2u l=0.13u ng=1
* keeper, a third of the legs, pulls the edges together
xskn1 sv su vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
* keeper
xskp1 sv su vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
* keeper
xskn2 su sv vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
* keeper
xskp2 su sv vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1

* track gate drivers
* two 48 um nmos gates
xgn tg su vssa vssa sg13_lv_nmos w=6u l=0.13u ng=1
* twice the nmos
xgp tg su vdda vdda sg13_lv_pmos w=12u l=0.13u ng=2
* two 48 um pmos gates
xgbn tgb sv vssa vssa sg13_lv_nmos w=6u l=0.13u ng=1
* twice the nmos
xgbp tgb sv vdda vdda sg13_lv_pmos w=12u l=0.13u ng=2

* reset delay chain
* long channel, the track gates open before the reset closes
xl1n l1 tgb vssa vssa sg13_lv_nmos w=0.5u l=0.4u ng=1
* long channel
xl1p l1 tgb vdda vdda sg13_lv_pmos w=1u l=0.4u ng=1
* long channel
xl2n l2 l1 vssa vssa sg13_lv_nmos w=0.5u l=0.4u ng=1
* long channel
xl2p l2 l1 vdda vdda sg13_lv_pmos w=1u l=0.4u ng=1
* four reset gates
xl3n rdb l2 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
* twice the nmos
xl3p rdb l2 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
* four reset gates
xl4n rd rdb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
* twice the nmos
xl4p rd rdb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1

* track gates, open at the start of rst, after the bottom plates
* wide because both halves are near threshold at mid swing at ss_cold; their charge lands in rst
xtpn inp tg topp vssa sg13_lv_nmos w=48u l=0.13u ng=6
* carries the upper half of the swing
xtpp inp tgb topp vdda sg13_lv_pmos w=48u l=0.13u ng=6
* same as xtpn
xtnn inn tg topn vssa sg13_lv_nmos w=48u l=0.13u ng=6
* same as xtpp
xtnp inn tgb topn vdda sg13_lv_pmos w=48u l=0.13u ng=6

* bottom plate switches
* open on the fall of ck, their charge does not depend on the signal
* in series with the track gates, vgs only 0.54 v at 1.08 v
xbp botp ke vcm vssa sg13_lv_nmos w=24u l=0.13u ng=3
* same as xbp
xbn botn ke vcm vssa sg13_lv_nmos w=24u l=0.13u ng=3

* reset switches
* 8 kohm at ss_cold, 47 ns is 11 time constants
xrtp topp rd vcm vssa sg13_lv_nmos w=4u l=0.13u ng=1
* same as xrtp
xrbp botp rd vcm vssa sg13_lv_nmos w=4u l=0.13u ng=1
* same as xrtp
xrtn topn rd vcm vssa sg13_lv_nmos w=4u l=0.13u ng=1
* same as xrtp
xrbn botn rd vcm vssa sg13_lv_nmos w=4u l=0.13u ng=1

* sampling capacitors
* 2 units a side, plus plate on the track gate side
xcp1 topp botp cap_cmim w=12.9u l=12.9u
* unit 2
xcp2 topp botp cap_cmim w=12.9u l=12.9u
* unit 1
xcn1 topn botn cap_cmim w=12.9u l=12.9u
* unit 2
xcn2 topn botn cap_cmim w=12.9u l=12.9u

* bottom plate estimates
* 2 units of 166 um2 at 0.02 ff/um2 plus 2 ff of fringe each
xbpp botp vssa cparasitic c=12f
* same as xbpp
xbpn botn vssa cparasitic c=12f

* wire estimates
* 80 um of metal3 to the track gates
xwtp topp vssa cparasitic c=10f
* same as xwtp
xwtn topn vssa cparasitic c=10f
* 40 um of metal2 to the bottom switch
xwbp botp vssa cparasitic c=5f
* same as xwbp
xwbn botn vssa cparasitic c=5f

.ends adc_load
