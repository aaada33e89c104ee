* wattsense input-referred noise estimate from .noise: summing-node charge sampled in phi1
* plus the amplify-phase noise on the adc capacitors divided by the gain
* ngspice has no periodic noise analysis, so this is an estimate of the clocked circuit's noise.
* the rail source carries the ac drive that .noise asks of its input source.

.include benches/amplify.inc
vlkp oinp sumn 0
vlkn oinn sump 0

* summing-node charge over cs, each side: (cs (vsum - vplate) + cf (vsum - vout) + cin vsum) / cs
* with cs 1 pf, cf 0.25 pf and cin 0.2 pf (pair gates and routing); noiseless, so it only reads the network
bqp qp 0 v = v(sump) - v(plp) + 0.25 * (v(sump) - v(voutp)) + 0.2 * v(sump)
bqn qn 0 v = v(sumn) - v(pln) + 0.25 * (v(sumn) - v(voutn)) + 0.2 * v(sumn)


.control
source benches/reference.ngs
alterparam ph1 = 1
reset
op
echo "op phi1: sum $&v(sump) $&v(sumn), vocm $&v(voutp) $&v(voutn)"
alter vrail acmag=1
noise v(qp, qn) vrail dec 20 10k 10g
let vn_charge = onoise_total
set vn_charge = "$&vn_charge"

alterparam ph1 = 0
reset
op
source benches/op_check.ngs
alter vrail acmag=1
noise v(xadc.topp, xadc.topn) vrail dec 20 10k 10g
let vn_out = onoise_total
set vn_out = "$&vn_out"

let vn_phi1_uv = $vn_charge * 1e6
let vn_phi2_uv = $vn_out / 4 * 1e6
let vn_in_uv = sqrt(vn_phi1_uv^2 + vn_phi2_uv^2)
echo "vn_phi1_uv = $&vn_phi1_uv"
echo "vn_phi2_uv = $&vn_phi2_uv"
if $op_ok
  echo "vn_in_uv = $&vn_in_uv"
end
.endc
.end
