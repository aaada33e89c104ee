* wattsense top level
.subckt wattsense vdda vssa vinp vinn vcm ibias pd preset zero phi1 phi2 voutp voutn

xclk phi1 phi2 zero p1e p1eb p1d p1db p2 p2b zerob vdda vssa clkgen
xsmp vinp vinn plp pln sump sumn voutp voutn vcm vcmi vcmi p1e p1d p1db p2 p2b zero zerob vdda vssa sampler
xota sumn sump voutp voutn ctl vbp vbpc vbn vbnc xp xn yp yn gnp gnn gpp gpn vdda vssa ota
xbn xp xn gnn gnp gnn gnp vbp vbpc vbn vbnc vdda vssa boost_n
xbp yp yn gpn gpp gpn gpp vbp vbpc vbn vbnc vdda vssa boost_p
xcm voutp voutn vcm vbn ctl preset p1d p1db p2 p2b vdda vssa cmfb
xbs ibias pd vbp vbpc vbn vbnc vcmi vdda vssa bias

* wire loads
xcwsp sump vssa cparasitic c=10f $ summing node routing, estimate
xcwsn sumn vssa cparasitic c=10f $ summing node routing, estimate
xcwcl ctl vssa cparasitic c=5f $ ctl routing, estimate
xcwop voutp vssa cparasitic c=20f $ output routing to sampler and adc, estimate
xcwon voutn vssa cparasitic c=20f $ output routing to sampler and adc, estimate
.ends wattsense
