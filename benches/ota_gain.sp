* ota alone: open-loop differential dc gain with the cascode gates held at the booster levels

.include netlist/bias.spice

vdd vdda 0 {vdd}
vss vssa 0 0
iref vdda ibias 10u
vpd pd 0 0
xbs ibias pd vbp vbpc vbn vbnc vcmi vdda vssa bias

* bench-only ideal sources: the boosters' cm loops hold the cascode gates at vbnc and vbpc,
* and a servo on ctl holds the output cm at vdd/2 in place of the cmfb
egn gn 0 vbnc 0 1
egp gp 0 vbpc 0 1
bctl ctl 0 v = v(vbn) + 20 * ((v(outp) + v(outn)) / 2 - {vdd / 2})
vinp inp vcmi dc 0 ac 0.5
vinn inn vcmi dc 0 ac 0.5 180
xdut inp inn outp outn ctl vbp vbpc vbn vbnc xp xn yp yn gn gn gp gp vdda vssa ota

* amplify-phase load per side
clp outp 0 0.7p
cln outn 0 0.7p

.control
op
echo "operating point: outputs $&v(outp) $&v(outn), x $&v(xp) $&v(xn), y $&v(yp) $&v(yn), ctl $&v(ctl)"
ac dec 10 10 100
let gain = db(abs(v(outp)[0] - v(outn)[0]))
echo "dc_gain_db = $&gain"
.endc
.end
