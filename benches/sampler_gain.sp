* sampler alone: differential charge gain from the plates to the outputs, as from phi1 to phi2

vdd vdda 0 {vdd}
vss vssa 0 0
vcm vcm 0 {vdd / 2}
vsum vcmi 0 0.5
vin vcore 0 0.85

* every switch held off, the zero latch at normal input
vp1e p1e 0 0
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2 p2 0 0
vp2b p2b 0 {vdd}
vzero zero 0 0
vzerob zerob 0 {vdd}

* plates as sampled in phi1 at 75 mV across the taps, then shorted to their mean
vplp plp 0 pwl(0 0.8875 2n 0.8875 3n 0.85)
vpln pln 0 pwl(0 0.8125 2n 0.8125 3n 0.85)

* bench-only ideal amplifiers hold each summing node at vcmi. The 10 gohm paths to the
* outputs only fix the dc level (tau 2.5 ms against the 10 ns of the run)
evp voutp vcm vcmi sump 1e6
evn voutn vcm vcmi sumn 1e6
rfp voutp sump 10g
rfn voutn sumn 10g

xdut vcore vcore plp pln sump sumn voutp voutn vcm vcmi vcmi p1e p1d p1db p2 p2b zero zerob vdda vssa sampler

.control
tran 10p 12n
let plates = v(plp) - v(pln)
let outputs = v(voutp) - v(voutn)
meas tran plates_before find plates at=1.5n
meas tran plates_after find plates at=11n
meas tran out_before find outputs at=1.5n
meas tran out_after find outputs at=11n
let gain = -(out_after - out_before) / (plates_after - plates_before)
set numdgt = 8
print gain
.endc
.end
