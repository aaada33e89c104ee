.subckt sampler vinp vinn plp pln sump sumn voutp voutn vcm vcmip vcmin p1e p1d p1db p2 p2b zero zerob vdda vssa

* input gates, the plp pair through its zero gating
xinpp plp gib vinp vdda sg13_lv_pmos w=48u l=0.13u ng=6 $ pmos carries the 0.7 v common mode, ron 390 ohm at ss_cold, vin 0.66 v
xinpn plp gi vinp vssa sg13_lv_nmos w=8u l=0.13u ng=1 $ nmos half for symmetry only, off above 0.6 v at 1.08 v
xinnp pln p1db vinn vdda sg13_lv_pmos w=48u l=0.13u ng=6 $ same as xinpp
xinnn pln p1d vinn vssa sg13_lv_nmos w=8u l=0.13u ng=1 $ same as xinpn

* zero gate, plp to the vinn tap
xzrp plp gzb vinn vdda sg13_lv_pmos w=48u l=0.13u ng=6 $ same as xinpp, so that a zero sample carries the charge of a normal one
xzrn plp gz vinn vssa sg13_lv_nmos w=8u l=0.13u ng=1 $ same as xinpn

* zero latch, transparent while p1d is low
xlzn zl p1db zero vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ opens only after p1d has turned every input gate off
xlzp zl p1d zero vdda sg13_lv_pmos w=1u l=0.13u ng=1
xlbn zlb p1db zerob vssa sg13_lv_nmos w=1u l=0.13u ng=1
xlbp zlb p1d zerob vdda sg13_lv_pmos w=1u l=0.13u ng=1
xkzn zl zlb vssa vssa sg13_lv_nmos w=0.3u l=0.26u ng=1 $ keeper, weak against the pass gates
xkzp zl zlb vdda vdda sg13_lv_pmos w=0.3u l=0.26u ng=1
xkbn zlb zl vssa vssa sg13_lv_nmos w=0.3u l=0.26u ng=1
xkbp zlb zl vdda vdda sg13_lv_pmos w=0.3u l=0.26u ng=1

* input gate drivers, p1d and not zero
xgin1 gib p1d gix vssa sg13_lv_nmos w=4u l=0.13u ng=1 $ series pair, about 0.12 pf of xinpp gate in 0.15 ns
xgin2 gix zlb vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1
xgip1 gib p1d vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1
xgip2 gib zlb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1
xgn gi gib vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the 8 um nmos only
xgp gi gib vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1

* zero gate drivers, p1d and zero
xzgn1 gzb p1d gzx vssa sg13_lv_nmos w=4u l=0.13u ng=1 $ same as xgin1
xzgn2 gzx zl vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1
xzgp1 gzb p1d vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1
xzgp2 gzb zl vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1
xzn gz gzb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xzp gz gzb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1

* plate short
xshp plp p2b pln vdda sg13_lv_pmos w=32u l=0.13u ng=4 $ ron 390 ohm at ss_cold and vcore 0.7 v, its noise adds directly at the input
xshn plp p2 pln vssa sg13_lv_nmos w=16u l=0.13u ng=2 $ half the pmos width, so that the edge charge of the pair largely cancels

* sampling capacitors, 4 units a side
xcsp1 sump plp cap_cmim w=12.9u l=12.9u $ plus plate on the summing node for its smaller parasitic
xcsp2 sump plp cap_cmim w=12.9u l=12.9u $ unit 2 of cs
xcsp3 sump plp cap_cmim w=12.9u l=12.9u $ unit 3 of cs
xcsp4 sump plp cap_cmim w=12.9u l=12.9u $ unit 4 of cs
xcsn1 sumn pln cap_cmim w=12.9u l=12.9u $ unit 1 of cs
xcsn2 sumn pln cap_cmim w=12.9u l=12.9u $ unit 2 of cs
xcsn3 sumn pln cap_cmim w=12.9u l=12.9u $ unit 3 of cs
xcsn4 sumn pln cap_cmim w=12.9u l=12.9u $ unit 4 of cs

* feedback capacitors
xcfp sump voutp cap_cmim w=12.9u l=12.9u $ one unit sets the gain of 4
xcfn sumn voutn cap_cmim w=12.9u l=12.9u $ one unit sets the gain of 4

* summing node switches
xsp sump p1e vcmip vssa sg13_lv_nmos w=2u l=0.13u ng=1 $ ron 3.4 kohm at sf, the weakest case, small for little charge
xsn sumn p1e vcmin vssa sg13_lv_nmos w=2u l=0.13u ng=1 $ same as xsp

* output plate reset
xrpn voutp p1d vcm vssa sg13_lv_nmos w=200u l=0.13u ng=20 $ nmos, 194 ohm at ss_cold with vgs 0.54 v, twice that when mismatch lifts the output cm 20 mv
xrpp voutp p1db vcm vdda sg13_lv_pmos w=380u l=0.13u ng=38 $ its edge charge takes back that of the nmos gates and the bridge on vcm, and it gains overdrive where mismatch lifts the output cm
xrnn voutn p1d vcm vssa sg13_lv_nmos w=200u l=0.13u ng=20 $ same as xrpn
xrnp voutn p1db vcm vdda sg13_lv_pmos w=380u l=0.13u ng=38 $ same as xrpp
xrb voutp p1d voutn vssa sg13_lv_nmos w=400u l=0.13u ng=40 $ output bridge, counts twice in the differential half circuit, 400 um for gm ron at ss_cold with the wider pmos gates

* vcm decoupling
xdc vssa vcm vssa vssa sg13_lv_nmos w=260u l=2u ng=26 $ gate capacitor, 6 pf at tt and 5.6 pf at ss, eight times the density of cap_cmim

.ends sampler
