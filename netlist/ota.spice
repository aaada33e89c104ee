* fully differential folded-cascode ota, pmos input, gain-boosted cascodes
.subckt ota inp inn outp outn ctl vbp vbpc vbn vbnc xp xn yp yn gnp gnn gpp gpn vdda vssa

* tail
xmt tail vbp vdda vdda sg13_lv_pmos w=500u l=0.5u ng=50 $ 500 ua, source density and finger, vsd set by the vcmi replica

* input pair, abba order per side
xm1a xn inp tail tail sg13_lv_pmos w=29u l=0.18u ng=4 $ 62.5 ua, gm/id 14.7, l 0.18 for a quarter less gate charge than 0.26 and more gm
xm2a xp inn tail tail sg13_lv_pmos w=29u l=0.18u ng=4 $ gm/id 14.7
xm2b xp inn tail tail sg13_lv_pmos w=29u l=0.18u ng=4 $ gm/id 14.7
xm1b xn inp tail tail sg13_lv_pmos w=29u l=0.18u ng=4 $ gm/id 14.7
xm1c xn inp tail tail sg13_lv_pmos w=29u l=0.18u ng=4 $ gm/id 14.7
xm2c xp inn tail tail sg13_lv_pmos w=29u l=0.18u ng=4 $ gm/id 14.7
xm2d xp inn tail tail sg13_lv_pmos w=29u l=0.18u ng=4 $ gm/id 14.7
xm1d xn inp tail tail sg13_lv_pmos w=29u l=0.18u ng=4 $ gm/id 14.7

* folding sinks, fixed part and cmfb part
xm3p xp vbn vssa vssa sg13_lv_nmos w=152.32u l=1.5u ng=28 $ 290 ua, gm/id 13, 228 um2 for matching
xm3n xn vbn vssa vssa sg13_lv_nmos w=152.32u l=1.5u ng=28 $ 290 ua, gm/id 13
xm4p xp ctl vssa vssa sg13_lv_nmos w=52.5u l=1.5u ng=10 $ 100 ua at ctl = vbn, about a quarter of the sink
xm4n xn ctl vssa vssa sg13_lv_nmos w=52.5u l=1.5u ng=10 $ 100 ua at ctl = vbn

* nmos cascodes, gates from boost_n
xm5p outp gnp xp vssa sg13_lv_nmos w=112u l=0.26u ng=28 $ 140 ua, gm/id 22, half the replica density, which lifts x by about 30 mv for the sinks
xm5n outn gnn xn vssa sg13_lv_nmos w=112u l=0.26u ng=28 $ 140 ua, gm/id 22

* pmos cascodes, gates from boost_p
xm6p outp gpp yp vdda sg13_lv_pmos w=258u l=0.26u ng=43 $ 140 ua, gm/id 20, low vdsat for the top of the swing
xm6n outn gpn yn vdda sg13_lv_pmos w=258u l=0.26u ng=43 $ 140 ua, gm/id 20

* pmos sources
xm7p yp vbp vdda vdda sg13_lv_pmos w=140u l=0.5u ng=14 $ 140 ua, gm/id 14, 70 um2 for matching
xm7n yn vbp vdda vdda sg13_lv_pmos w=140u l=0.5u ng=14 $ 140 ua, gm/id 14

* differential load
xcdl outp outn cap_cmim w=17.7u l=17.7u $ 0.47 pf, 0.94 pf a side for the differential mode only, sets the noise bandwidth

.ends ota
