* switched-capacitor cmfb on the split folding sinks, with preset
.subckt cmfb outp outn vcm vbn ctl preset p1 p1b p2 p2b vdda vssa

* sense and refresh capacitors
xccp ctl outp cap_cmim w=4.05u l=4.05u $ 25 ff, top plate on ctl
xccn ctl outn cap_cmim w=4.05u l=4.05u $ 25 ff
xcrp rp ap cap_cmim w=7u l=7u $ 75 ff, cr = 3 cc, so a wake-up error falls to about a quarter each cycle
xcrn rn an cap_cmim w=7u l=7u $ 75 ff, cc + cr stays at the 100 ff each output had

* vcm held from phi2
* the clamps return the ota's cm current through the vcm pin in phi1, so vcm is sampled in phi2
xcv vh vssa cap_cmim w=20u l=20u $ 0.6 pf, four times the two cr it refreshes
xsvn vh p2 vcm vssa sg13_lv_nmos w=2u l=0.13u ng=1 $ tracks vcm through phi2
xsvp vh p2b vcm vdda sg13_lv_pmos w=2u l=0.13u ng=1
xspvn vh pe vcm vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ vh starts at vcm under preset
xspvp vh pb vcm vdda sg13_lv_pmos w=1u l=0.13u ng=1

* phi1: refresh to vh and vbn
xs1pn ap p1 vh vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ small, the refresh charge is tiny
xs1pp ap p1b vh vdda sg13_lv_pmos w=1u l=0.13u ng=1
xs1nn an p1 vh vssa sg13_lv_nmos w=1u l=0.13u ng=1
xs1np an p1b vh vdda sg13_lv_pmos w=1u l=0.13u ng=1
xs2p rp p1 vbn vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ vbn near 0.4 v, nmos alone
xs2n rn p1 vbn vssa sg13_lv_nmos w=1u l=0.13u ng=1

* phi2: refresh capacitors across the sense ones
xs3pn ap p2 outp vssa sg13_lv_nmos w=1u l=0.13u ng=1
xs3pp ap p2b outp vdda sg13_lv_pmos w=1u l=0.13u ng=1
xs3nn an p2 outn vssa sg13_lv_nmos w=1u l=0.13u ng=1
xs3np an p2b outn vdda sg13_lv_pmos w=1u l=0.13u ng=1
xs4p rp p2 ctl vssa sg13_lv_nmos w=1u l=0.13u ng=1
xs4n rn p2 ctl vssa sg13_lv_nmos w=1u l=0.13u ng=1

* preset: ctl to vbn in phi1
xg1n pb preset gx vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ nand of preset and p1, for vh and the dummy
xg2n gx p1 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xg1p pb preset vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xg2p pb p1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xg3n pe pb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xg3p pe pb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
xsp1 ctl preset pr vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ series pair, no gate needed
xsp2 pr p1 vbn vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ gated by p1 itself, with no logic delay
xspd ctl pb ctl vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half-size dummy, rises as the tie opens
.ends cmfb
