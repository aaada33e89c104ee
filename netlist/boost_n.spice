* auxiliary amplifier for the nmos cascodes: pmos-input folded cascode with its own cm loop
* senp and senn sense the common mode at the cascode gates, so a probe there breaks both loops
.subckt boost_n inp inn outp outn senp senn vbp vbpc vbn vbnc vdda vssa

* input stage
xmt tail vbp vdda vdda sg13_lv_pmos w=36u l=0.5u ng=4 $ 36 ua from the main source density
xm1 f1 inp tail tail sg13_lv_pmos w=24u l=0.26u ng=4 $ 18 ua, gm/id 18.6, inputs near 0.24 v, sized for the booster noise seen at x
xm2 f2 inn tail tail sg13_lv_pmos w=24u l=0.26u ng=4 $ 18 ua, gm/id 18.6

* folding sinks and cascodes
xm3a f1 vbn vssa vssa sg13_lv_nmos w=14.7u l=1.5u ng=3 $ 28 ua, main sink density
xm3b f2 vbn vssa vssa sg13_lv_nmos w=14.7u l=1.5u ng=3 $ 28 ua
xm4a outn vbnc f1 vssa sg13_lv_nmos w=12u l=0.26u ng=3 $ 10 ua, a third of the replica density, lifts f for the sinks
xm4b outp vbnc f2 vssa sg13_lv_nmos w=12u l=0.26u ng=3 $ 10 ua

* loads, sources steered by the cm loop
xm5a outn vbpc dn vdda sg13_lv_pmos w=36u l=0.26u ng=6 $ 10 ua, a third of the replica density, gives the loads more vsd
xm5b outp vbpc dp vdda sg13_lv_pmos w=36u l=0.26u ng=6 $ 10 ua
xm6a dn pc vdda vdda sg13_lv_pmos w=5.2u l=0.26u ng=1 $ 10 ua at the cm balance, short for a fast pc node
xm6b dp pc vdda vdda sg13_lv_pmos w=5.2u l=0.26u ng=1 $ 10 ua at the cm balance

* cm loop: common-source quad against vbnc, no resistive load on the outputs
xmct ct vbn vssa vssa sg13_lv_nmos w=4.2u l=1.5u ng=1 $ 8 ua
xmc1 pm senp ct vssa sg13_lv_nmos w=2u l=0.5u ng=1 $ gm/id 21, vgs tracks the cascode gate level
xmc2 pm senn ct vssa sg13_lv_nmos w=2u l=0.5u ng=1 $ gm/id 21
xmc3 pc vbnc ct vssa sg13_lv_nmos w=2u l=0.5u ng=1 $ gm/id 21
xmc4 pc vbnc ct vssa sg13_lv_nmos w=2u l=0.5u ng=1 $ gm/id 21
xmd pc pc vdda vdda sg13_lv_pmos w=2.08u l=0.26u ng=1 $ 4 ua diode, loads are a 2.5x mirror
xmdm pm pm vdda vdda sg13_lv_pmos w=2.08u l=0.26u ng=1 $ matches the drains of the error pair

* output load, halves both loop unity-gain frequencies
xcop outp vssa cap_cmim w=9.66u l=9.66u $ 140 ff, dm loop near 150 mhz with the larger pair
xcon outn vssa cap_cmim w=9.66u l=9.66u $ 140 ff
.ends boost_n
