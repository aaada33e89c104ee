* auxiliary amplifier for the pmos cascodes: nmos-input folded cascode with its own cm loop
* senp and senn sense the common mode at the cascode gates, so a probe there breaks both loops
.subckt boost_p inp inn outp outn senp senn vbp vbpc vbn vbnc vdda vssa

* input stage
xmt tail vbn vssa vssa sg13_lv_nmos w=10.5u l=1.5u ng=2 $ 20 ua from the main sink density
xm1 f1 inp tail vssa sg13_lv_nmos w=4u l=0.26u ng=1 $ gm/id 18, inputs sit near 0.86 v
xm2 f2 inn tail vssa sg13_lv_nmos w=4u l=0.26u ng=1 $ gm/id 18

* folding sources and cascodes
xm3a f1 vbp vdda vdda sg13_lv_pmos w=20u l=0.5u ng=2 $ 20 ua, main source density
xm3b f2 vbp vdda vdda sg13_lv_pmos w=20u l=0.5u ng=2 $ 20 ua
xm4a outn vbpc f1 vdda sg13_lv_pmos w=36u l=0.26u ng=6 $ 10 ua, a third of the replica density, gives the sources more vsd
xm4b outp vbpc f2 vdda sg13_lv_pmos w=36u l=0.26u ng=6 $ 10 ua

* loads, sinks steered by the cm loop
xm5a outn vbnc dn vssa sg13_lv_nmos w=8u l=0.26u ng=2 $ 10 ua, half the replica density, lifts dn for the load sinks
xm5b outp vbnc dp vssa sg13_lv_nmos w=8u l=0.26u ng=2 $ 10 ua
xm6a dn nc vssa vssa sg13_lv_nmos w=1.75u l=0.5u ng=1 $ 10 ua at the cm balance
xm6b dp nc vssa vssa sg13_lv_nmos w=1.75u l=0.5u ng=1 $ 10 ua at the cm balance

* cm loop: common-source quad against vbpc, no resistive load on the outputs
xmct ct vbp vdda vdda sg13_lv_pmos w=8u l=0.5u ng=1 $ 8 ua
xmc1 nm senp ct ct sg13_lv_pmos w=6u l=0.26u ng=1 $ gm/id 23, vsg tracks the cascode gate level
xmc2 nm senn ct ct sg13_lv_pmos w=6u l=0.26u ng=1 $ gm/id 23
xmc3 nc vbpc ct ct sg13_lv_pmos w=6u l=0.26u ng=1 $ gm/id 23
xmc4 nc vbpc ct ct sg13_lv_pmos w=6u l=0.26u ng=1 $ gm/id 23
xmd nc nc vssa vssa sg13_lv_nmos w=0.7u l=0.5u ng=1 $ 4 ua diode, loads are a 2.5x mirror
xmdm nm nm vssa vssa sg13_lv_nmos w=0.7u l=0.5u ng=1 $ matches the drains of the error pair
.ends boost_p
