* clkgen alone on its real loads: the sampler's and the cmfb's switch gates on its outputs

.include netlist/sampler.spice
.include netlist/cmfb.spice
.include netlist/bias.spice

vdd vdda 0 {vdd}
vss vssa 0 0

* the front end's phases through 50 ohm
vphi1 phi1s 0 pulse({vdd} 0 47n 0.2n 0.2n 52.8n 100n)
vphi2 phi2s 0 pulse(0 {vdd} 50n 0.2n 0.2n 46.8n 100n)
rphi1 phi1s phi1 50
rphi2 phi2s phi2 50
vzero zero 0 0
xdut phi1 phi2 zero p1e p1eb p1d p1db p2 p2b zerob vdda vssa clkgen

* levels around the switches: bias block for vcmi and vbn, bench sources for the rest
iref vdda ibias 10u
vpd pd 0 0
xbs ibias pd vbp vbpc vbn vbnc vcmi vdda vssa bias
vcm vcm 0 {vdd/2}
vtap vtap 0 0.85 $ the core rail at tt; core.toml carries no vcore
vpre preset 0 0
vsump sump vcmi 0
vsumn sumn vcmi 0
vctl ctl vbn 0

* loads, the outputs held at vcm by the bench
xsmp vtap vtap plp pln sump sumn vcm vcm vcm vcmi vcmi p1e p1d p1db p2 p2b zero zerob vdda vssa sampler
.ic v(xsmp.zl)=0 v(xsmp.zlb)={vdd}
xcm vcm vcm vcm vbn ctl preset p1d p1db p2 p2b vdda vssa cmfb

.save v(vdda) v(p1e) v(p1d) v(p1db) v(p2)
.tran 0.2n 152n

* phi1 rises at 100 ns, the first rise of p1d, and falls again at 147 ns; phi2 rises at 150 ns
.control
run
let half = v(vdda)[0] / 2
meas tran t_p1e_fall when v(p1e)=$&half fall=2
meas tran t_p1d_fall when v(p1d)=$&half fall=2
meas tran t_p1db_rise when v(p1db)=$&half rise=2
meas tran t_p2_rise when v(p2)=$&half rise=2
meas tran t_p1d_rise when v(p1d)=$&half rise=1
meas tran t_p1db_fall when v(p1db)=$&half fall=1
let p1d_after_p1e_ns = (t_p1d_fall - t_p1e_fall) * 1e9
let p2_after_p1d_ns = (t_p2_rise - t_p1d_fall) * 1e9
let p1db_lag_fall_ps = (t_p1db_rise - t_p1d_fall) * 1e12
let p1db_lag_rise_ps = (t_p1db_fall - t_p1d_rise) * 1e12
echo "p1d_after_p1e_ns = $&p1d_after_p1e_ns"
echo "p2_after_p1d_ns = $&p2_after_p1d_ns"
echo "p1db_lag_fall_ps = $&p1db_lag_fall_ps"
echo "p1db_lag_rise_ps = $&p1db_lag_rise_ps"
.endc
.end
