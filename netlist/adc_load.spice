.subckt adc_load inp inn vcm ck rst vdda vssa

* ck buffer
xk1n kb ck vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ light load on the 50 ohm source
xk1p kb ck vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for equal edges
xk2n ke kb vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1 $ two 24 um bottom plate gates
xk2p ke kb vdda vdda sg13_lv_pmos w=8u l=0.13u ng=1 $ twice the nmos

* rst buffer
xr1n rb rst vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 $ about 10 ff on the 50 ohm source
xr1p rb rst vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the nmos

* track gate drivers
* tg is taken from tgb, so the pmos halves open one stage ahead of the nmos halves
* the other order leaves about 20 fc more on the plates, which the reset returns to vcm before p1d
xgbn tgb rb vssa vssa sg13_lv_nmos w=6u l=0.13u ng=1 $ two 48 um pmos gates and the reset pull-up
xgbp tgb rb vdda vdda sg13_lv_pmos w=12u l=0.13u ng=2 $ twice the nmos
xgn tg tgb vssa vssa sg13_lv_nmos w=6u l=0.13u ng=1 $ two 48 um nmos gates
xgp tg tgb vdda vdda sg13_lv_pmos w=12u l=0.13u ng=2 $ twice the nmos

* reset driver
* the pull-up is fed from tgb through a pmos on tg, so the reset closes only once both halves are off
* the pull-down on rb opens the reset at the end of rst together with the pmos halves
xrdn rd rb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ four 4 um reset gates
xrdp rd tg tgb vdda sg13_lv_pmos w=2u l=0.13u ng=1 $ source on tgb, not vdda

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
