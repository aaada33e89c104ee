* fully differential folded-cascode ota, pmos input, gain-boosted cascodes
.subckt ota inp inn outp outn ctl vbp vbpc vbn vbnc xp xn yp yn gnp gnn gpp gpn vdda vssa

* tail
xmt tail vbp vdda vdda sg13_lv_pmos w=240u l=0.5u ng=24 $ 240 ua, source density and finger, vsd 0.24 at tt

* input pair, abba order per side
xm1a xn inp tail tail sg13_lv_pmos w=29u l=0.26u ng=4 $ gm/id 17, 4 x 7.5 um2 per side against the length spread
xm2a xp inn tail tail sg13_lv_pmos w=29u l=0.26u ng=4 $ gm/id 17
xm2b xp inn tail tail sg13_lv_pmos w=29u l=0.26u ng=4 $ gm/id 17
xm1b xn inp tail tail sg13_lv_pmos w=29u l=0.26u ng=4 $ gm/id 17
xm1c xn inp tail tail sg13_lv_pmos w=29u l=0.26u ng=4 $ gm/id 17
xm2c xp inn tail tail sg13_lv_pmos w=29u l=0.26u ng=4 $ gm/id 17
xm2d xp inn tail tail sg13_lv_pmos w=29u l=0.26u ng=4 $ gm/id 17
xm1d xn inp tail tail sg13_lv_pmos w=29u l=0.26u ng=4 $ gm/id 17

* folding sinks, fixed part and cmfb part
xm3p xp vbn vssa vssa sg13_lv_nmos w=84u l=1.5u ng=16 $ 160 ua, gm/id 13, 126 um2 for matching
xm3n xn vbn vssa vssa sg13_lv_nmos w=84u l=1.5u ng=16 $ 160 ua, gm/id 13
xm4p xp ctl vssa vssa sg13_lv_nmos w=31.5u l=1.5u ng=6 $ 60 ua at ctl = vbn, about a quarter of the sink
xm4n xn ctl vssa vssa sg13_lv_nmos w=31.5u l=1.5u ng=6 $ 60 ua at ctl = vbn

* nmos cascodes, gates from boost_n
xm5p outp gnp xp vssa sg13_lv_nmos w=40u l=0.26u ng=10 $ 100 ua, gm/id 18, small gate load for boost_n
xm5n outn gnn xn vssa sg13_lv_nmos w=40u l=0.26u ng=10 $ 100 ua, gm/id 18

* pmos cascodes, gates from boost_p
xm6p outp gpp yp vdda sg13_lv_pmos w=120u l=0.26u ng=20 $ 100 ua, gm/id 18
xm6n outn gpn yn vdda sg13_lv_pmos w=120u l=0.26u ng=20 $ 100 ua, gm/id 18

* pmos sources
xm7p yp vbp vdda vdda sg13_lv_pmos w=100u l=0.5u ng=10 $ 100 ua, gm/id 14, 50 um2 for matching
xm7n yn vbp vdda vdda sg13_lv_pmos w=100u l=0.5u ng=10 $ 100 ua, gm/id 14

.ends ota
