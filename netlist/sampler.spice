.subckt sampler vinp vinn plp pln sump sumn voutp voutn vcm vcmi p1e p1eb p1d p1db p2 p2b vdda vssa

* input gates
* pmos carries the 0.7 v common mode, ron 390 ohm at ss_cold, vin 0.66 v
xinpp plp p1db vinp vdda sg13_lv_pmos w=48u l=0.13u ng=6
* nmos half for symmetry only, off above 0.6 v at 1.08 v
xinpn plp p1d vinp vssa sg13_lv_nmos w=8u l=0.13u ng=1
* same as xinpp
xinnp pln p1db vinn vdda sg13_lv_pmos w=48u l=0.13u ng=6
* same as xinpn
xinnn pln p1d vinn vssa sg13_lv_nmos w=8u l=0.13u ng=1

* plate short
* ron 780 ohm at ss_cold, vcore 0.7 v
xshp plp p2b pln vdda sg13_lv_pmos w=16u l=0.13u ng=2
* minimum partner for the pmos
xshn plp p2 pln vssa sg13_lv_nmos w=2u l=0.13u ng=1

* sampling capacitors, 4 units a side
* plus plate on the summing node for its smaller parasitic
xcsp1 sump plp cap_cmim w=12.9u l=12.9u
* unit 2 of cs
xcsp2 sump plp cap_cmim w=12.9u l=12.9u
* unit 3 of cs
xcsp3 sump plp cap_cmim w=12.9u l=12.9u
* unit 4 of cs
xcsp4 sump plp cap_cmim w=12.9u l=12.9u
* unit 1 of cs
xcsn1 sumn pln cap_cmim w=12.9u l=12.9u
* unit 2 of cs
xcsn2 sumn pln cap_cmim w=12.9u l=12.9u
* unit 3 of cs
xcsn3 sumn pln cap_cmim w=12.9u l=12.9u
* unit 4 of cs
xcsn4 sumn pln cap_cmim w=12.9u l=12.9u

* feedback capacitors
* one unit sets the gain of 4
xcfp sump voutp cap_cmim w=12.9u l=12.9u
* one unit sets the gain of 4
xcfn sumn voutn cap_cmim w=12.9u l=12.9u

* summing node switches
* ron 1 kohm at ss_cold, vgs 0.78 v, small for little charge
xsp sump p1e vcmi vssa sg13_lv_nmos w=2u l=0.13u ng=1
* same as xsp
xsn sumn p1e vcmi vssa sg13_lv_nmos w=2u l=0.13u ng=1

* output plate reset
* nmos, 194 ohm at ss_cold with vgs 0.54 v, twice that when mismatch lifts the output cm 20 mv
xrpn voutp p1d vcm vssa sg13_lv_nmos w=200u l=0.13u ng=20
* pmos adds a third of the conductance at ss_hot
xrpp voutp p1db vcm vdda sg13_lv_pmos w=40u l=0.13u ng=4
* same as xrpn
xrnn voutn p1d vcm vssa sg13_lv_nmos w=200u l=0.13u ng=20
* same as xrpp
xrnp voutn p1db vcm vdda sg13_lv_pmos w=40u l=0.13u ng=4
* output bridge, 3.9 ms at ss_cold, counts twice in the differential half circuit:
* gm ron 0.17 at ss_cold (0.25 worst seed) for half the load of a wider clamp
xrb voutp p1d voutn vssa sg13_lv_nmos w=150u l=0.13u ng=15

* bottom plate estimates
* 4 units of 166 um2 at 0.02 ff/um2 plus 2 ff of fringe each
xbpp plp vssa cparasitic c=24f
* same as xbpp
xbpn pln vssa cparasitic c=24f
* one unit, 3.3 ff of area plus 2 ff of fringe
xbfp voutp vssa cparasitic c=6f
* same as xbfp
xbfn voutn vssa cparasitic c=6f

* wire estimates
* 60 um of metal2 to the ota input at 0.15 ff/um
xwsp sump vssa cparasitic c=10f
* same as xwsp
xwsn sumn vssa cparasitic c=10f
* 100 um of metal2 to the input and short gates
xwpp plp vssa cparasitic c=15f
* same as xwpp
xwpn pln vssa cparasitic c=15f
* 150 um of metal3 to the ota output and the adc
xwop voutp vssa cparasitic c=25f
* same as xwop
xwon voutn vssa cparasitic c=25f

.ends sampler
