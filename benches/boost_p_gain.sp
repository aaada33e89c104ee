* boost_p alone: open-loop differential dc gain, inputs at the pmos source-node level

.include netlist/bias.spice

vdd vdda 0 {vdd}
vss vssa 0 0
iref vdda ibias 10u
vpd pd 0 0
xbs ibias pd vbp vbpc vbn vbnc vcmi vdda vssa bias

* the bias block's pb3 sits about 90 mv above the pmos source nodes, close enough to where
* yp and yn sit for the open-loop gain
bcm cm 0 v = v(xbs.pb3)
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac 0.5 180
xdut inp inn outp outn outp outn vbp vbpc vbn vbnc vdda vssa boost_p

* gate load of the pmos cascodes
cldp outp 0 180f
cldn outn 0 180f

.control
op
echo "operating point: inputs $&v(cm), outputs $&v(outp) $&v(outn), vbpc $&v(vbpc)"
ac dec 10 10 100
let gain = db(abs(v(outp)[0] - v(outn)[0]))
echo "dc_gain_db = $&gain"
.endc
.end
