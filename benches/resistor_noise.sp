twill-ladder resistor noise check: one rsil and one rppd in parallel against 4kTR

vin in 0 dc 1 ac 1
xrsil in out 0 rsil w=2u l=5u
xrppd out 0 0 rppd w=2u l=5u

.control
op
let current = -i(vin)
let parallel = 1/(current/(v(in) - v(out)) + current/v(out))
set parallel = $&parallel
noise v(out) vin lin 1 1e6 1e6
let ratio = onoise_spectrum/sqrt(4*1.380649e-23*(273.15 + $temp)*$parallel)
echo "resistor_noise_ratio = $&ratio"
.endc
.end
