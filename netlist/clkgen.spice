.subckt clkgen phi1 phi2 zero p1e p1eb p1d p1db p2 p2b zerob vdda vssa

* p1e pair
xebn p1eb phi1 vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 $ first stage on the pin, so its edge follows phi1's
xebp p1eb phi1 vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1
xen p1e p1eb vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1
xep p1e p1eb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1

* late fall of p1d
xyn y p1eb vssa vssa sg13_lv_nmos w=0.15u l=1.4u ng=1 $ weak pull-down, with the 7 ff of drawn wiring on y it sets the 1.2 ns from p1e's fall to p1d's at tt
xyp y p1eb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ full strength, p1d rises with phi1
xsn s y vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ small, squares the slow ramp on y
xsp s y vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
xan n1 s vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1
xap n1 s vdda vdda sg13_lv_pmos w=8u l=0.13u ng=1

* p1d drivers
xbn n2 n1 vssa vssa sg13_lv_nmos w=8u l=0.13u ng=1 $ above the 2:1 ratio, brings p1d's rise ahead of p1db's fall
xbp n2 n1 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=2
xdn p1d n2 vssa vssa sg13_lv_nmos w=24u l=0.13u ng=4 $ about 1.4 pf of reset gates and the output bridge, edges 0.15 and 0.17 ns at ss_hot
xdp p1d n2 vdda vdda sg13_lv_pmos w=48u l=0.13u ng=8

* p1db drivers
xtn m vdda n1 vssa sg13_lv_nmos w=3u l=0.13u ng=1 $ always-on pass gate beside n2, so p1db keeps the depth of p1d
xtp m vssa n1 vdda sg13_lv_pmos w=4u l=0.13u ng=1 $ narrow, holds p1db's fall 80 ps after p1d's rise at tt
xdbn p1db m vssa vssa sg13_lv_nmos w=14u l=0.13u ng=2 $ about 1.1 pf of pmos gates, edges 0.25 and 0.28 ns at ss_hot
xdbp p1db m vdda vdda sg13_lv_pmos w=28u l=0.13u ng=4 $ p1db's rise must trail p1d's fall by 25 to 60 ps, beyond 100 ps the vcm kick more than doubles

* p2, phi2 and not p1d
xqbn qb phi2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ weak on purpose, p2b rises after ck has opened the adc's bottom plates
xqbp qb phi2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xqn1 q qb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xqn2 q p1d vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ watches the p1d line itself
xqp1 qx qb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 $ series pull-up, four times the unit
xqp2 q p1d qx vdda sg13_lv_pmos w=4u l=0.13u ng=1

* p2 drivers
xpbn p2b q vssa vssa sg13_lv_nmos w=3u l=0.13u ng=1 $ about 80 ff with the short pmos
xpbp p2b q vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1
xpn p2 p2b vssa vssa sg13_lv_nmos w=3u l=0.13u ng=1 $ about 60 ff
xpp p2 p2b vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1

* zero complement for the sampler's latch
xzbn zerob zero vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ the latch takes it only while p1d is low, so its delay is free
xzbp zerob zero vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1

.ends clkgen
