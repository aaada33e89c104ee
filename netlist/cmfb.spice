* switched-capacitor cmfb on the split folding sinks, with preset
.subckt cmfb outp outn vcm vbn ctl preset p1 p1b p2 p2b vdda vssa

* sense capacitors
xccp ctl outp cap_cmim w=5.8u l=5.8u $ 50 ff, top plate on ctl
xccn ctl outn cap_cmim w=5.8u l=5.8u $ 50 ff

* refresh capacitors, equal to the sense ones
xcrp rp ap cap_cmim w=5.8u l=5.8u $ 50 ff, cr = cc
xcrn rn an cap_cmim w=5.8u l=5.8u $ 50 ff

* phi1: refresh to vcm and vbn
xs1pn ap p1 vcm vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ small, the refresh charge is tiny
xs1pp ap p1b vcm vdda sg13_lv_pmos w=1u l=0.13u ng=1
xs1nn an p1 vcm vssa sg13_lv_nmos w=1u l=0.13u ng=1
xs1np an p1b vcm vdda sg13_lv_pmos w=1u l=0.13u ng=1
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
xsp1 ctl preset pr vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ series pair, no gate needed
xsp2 pr p1 vbn vssa sg13_lv_nmos w=1u l=0.13u ng=1
.ends cmfb
