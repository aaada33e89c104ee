* boost_n alone: open-loop differential dc gain, inputs at the folding-node level

.include netlist/bias.spice

vdd vdda 0 {vdd}
vss vssa 0 0
iref vdda ibias 10u
vpd pd 0 0
xbs ibias pd vbp vbpc vbn vbnc vcmi vdda vssa bias

* the bias block's nb2 replicates the folding nodes, so the inputs sit where xp and xn do
bcm cm 0 v = v(xbs.nb2)
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac 0.5 180
xdut inp inn outp outn outp outn vbp vbpc vbn vbnc vdda vssa boost_n

* gate load of the nmos cascodes
cldp outp 0 60f
cldn outn 0 60f

.control
op
echo "operating point: inputs $&v(cm), outputs $&v(outp) $&v(outn), vbnc $&v(vbnc)"
ac dec 10 10 100
let gain = db(abs(v(outp)[0] - v(outn)[0]))
echo "dc_gain_db = $&gain"
.endc
.end
