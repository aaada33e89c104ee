* known answer for the noise bench's island integrator: a resistor charges a capacitor, and the
* current through the capacitor is copied into a noiseless bench capacitor

.param cisland = 1p
.param risland = 1k
vdrive plate 0 dc 0 ac 0
risl plate node {risland}
vamm node top 0
cisl top 0 {cisland}

fq 0 q vamm 1
cq q 0 1p
rq q 0 1g noisy=0

.control
alter vdrive acmag=1
ac lin 1 1meg 1meg
let ratio = abs(v(q)) / abs(v(plate))
set ratio = "$&ratio"
noise v(q) vdrive dec 20 10k 10g
let charge_rms = onoise_total * 1e-12
echo "ratio = $ratio"
echo "charge_rms = $&charge_rms"
.endc
.end
