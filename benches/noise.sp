twill-ladder output noise: bias, pre-drivers, core and loads at static code 32, every pin at 3

* step 32 is code 32
bcode_now code_now 0 v=v(now)
bcode_next code_next 0 v=v(next)
.param last_step=63

* every column at pin code 3
bpin0_now pin0_now 0 v=3
bpin1_now pin1_now 0 v=3
bpin2_now pin2_now 0 v=3
bpin3_now pin3_now 0 v=3
bpin0_next pin0_next 0 v=3
bpin1_next pin1_next 0 v=3
bpin2_next pin2_next 0 v=3
bpin3_next pin3_next 0 v=3

.include static_encoder.inc
.include static_tap.inc
.include static_drive.inc


* The 50 ohm loads are the bench's, so their own noise is left out and only the macro's is read.
.control
alter vstep dc = 32
alter vcc ac = 1
alter rloadp noisy = 0
alter rloadn noisy = 0
op

* spot densities, one point each
noise v(outp, outn) vcc lin 1 1e9 1e9
let density = onoise_spectrum*1e9
echo "noise_density_1ghz_nv = $&density"
noise v(outp, outn) vcc lin 1 5e9 5e9
let density = onoise_spectrum*1e9
echo "noise_density_5ghz_nv = $&density"

* total from 1 MHz to half the sample rate
noise v(outp, outn) vcc dec 20 1e6 5e9
let total = onoise_total*1e6
echo "noise_total_uv = $&total"
.endc
.end
