.subckt clkgen phi1 phi2 p1e p1eb p1d p1db p2 p2b vdda vssa

* phi1 input buffer
xi1n ab phi1 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ light load on the 50 ohm source
xi1p ab phi1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for equal edges
xi2n a ab vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the p1e split and the delay chain
xi2p a ab vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos for equal edges

* p1e split
xeun eu a vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xeup eu a vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
xevn ev vdda a vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ always-on gate, matches the inverting leg delay
xevp ev vssa a vdda sg13_lv_pmos w=2u l=0.13u ng=1 $ always-on gate, matches the inverting leg delay
xekn1 ev eu vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper, a third of the legs, pulls the edges together
xekp1 ev eu vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xekn2 eu ev vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xekp2 eu ev vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1

* p1e drivers
xedn p1e eu vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 $ about 50 ff of load, edge 0.1 ns at ss_hot
xedp p1e eu vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the nmos
xebn p1eb ev vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 $ same load as p1e
xebp p1eb ev vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the nmos

* p1d delay chain
xc1n c1 ab vssa vssa sg13_lv_nmos w=0.5u l=0.7u ng=1 $ long channel, sets most of the 1 ns
xc1p c1 ab vdda vdda sg13_lv_pmos w=1u l=0.7u ng=1
xc2n c2 c1 vssa vssa sg13_lv_nmos w=0.5u l=0.7u ng=1
xc2p c2 c1 vdda vdda sg13_lv_pmos w=1u l=0.7u ng=1
xc3n c3 c2 vssa vssa sg13_lv_nmos w=0.5u l=0.7u ng=1
xc3p c3 c2 vdda vdda sg13_lv_pmos w=1u l=0.7u ng=1
xc4n db c3 vssa vssa sg13_lv_nmos w=0.5u l=0.7u ng=1
xc4p db c3 vdda vdda sg13_lv_pmos w=1u l=0.7u ng=1

* p1d gate, high while phi1 or its delayed copy is high
xdn1 o ab dx vssa sg13_lv_nmos w=2u l=0.13u ng=1 $ series pair, twice the unit
xdn2 dx db vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1
xdp1 o ab vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
xdp2 o db vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1

* p1d split
xdun du o vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xdup du o vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
xdvn dv vdda o vssa sg13_lv_nmos w=1u l=0.13u ng=1
xdvp dv vssa o vdda sg13_lv_pmos w=2u l=0.13u ng=1
xdkn1 dv du vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xdkp1 dv du vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xdkn2 du dv vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xdkp2 du dv vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1

* p1d drivers, taper of 4
xd1n d1 du vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1
xd1p d1 du vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1
xd2n d2 d1 vssa vssa sg13_lv_nmos w=6u l=0.13u ng=1
xd2p d2 d1 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=2
xd3n p1d d2 vssa vssa sg13_lv_nmos w=24u l=0.13u ng=4 $ about 1.4 pf of reset gates and the output bridge, edge 0.18 ns at ss_hot
xd3p p1d d2 vdda vdda sg13_lv_pmos w=48u l=0.13u ng=8

* p1db drivers, slower than p1d's
xb1n b1 dv vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xb1p b1 dv vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
xb2n b2 b1 vssa vssa sg13_lv_nmos w=3u l=0.13u ng=1
xb2p b2 b1 vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1
xb3n p1db b2 vssa vssa sg13_lv_nmos w=12u l=0.13u ng=2 $ about 1.1 pf of pmos gates, edge 0.29 ns at ss_hot; a faster edge moves the pmos reset gates' charge away from the nmos gates' and brings the vcm kick back
xb3p p1db b2 vdda vdda sg13_lv_pmos w=24u l=0.13u ng=4

* phi2 input buffer
xi3n qb phi2 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ light load on the 50 ohm source
xi3p qb phi2 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the nmos

* p2 gate, phi2 and not p1d
xqn1 q qb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xqn2 q p1d vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ parallel pull-down, watches the p1d line itself
xqp1 qx qb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 $ series pull-up, four times the unit
xqp2 q p1d qx vdda sg13_lv_pmos w=4u l=0.13u ng=1

* p2 split
xqun qu q vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xqup qu q vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
xqvn qv vdda q vssa sg13_lv_nmos w=1u l=0.13u ng=1
xqvp qv vssa q vdda sg13_lv_pmos w=2u l=0.13u ng=1
xqkn1 qv qu vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xqkp1 qv qu vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xqkn2 qu qv vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
xqkp2 qu qv vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1

* p2 drivers
xpdn p2 qu vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 $ about 60 ff of load
xpdp p2 qu vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the nmos
xpbn p2b qv vssa vssa sg13_lv_nmos w=3u l=0.13u ng=1 $ short gate pmos adds 20 ff
xpbp p2b qv vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 $ twice the nmos

.ends clkgen
