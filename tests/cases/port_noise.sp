moina reader case, noise of a 100 ohm port termination split 60/40
vs ep en dc 0 ac 1
rg en 0 1e9 noisy=0
rsp ep rf_p 50 noisy=0
rsn en rf_n 50 noisy=0
.subckt term a b
ra a m 60
rb m b 40
.ends
xdut rf_p rf_n term
.temp 16.85
.control
noise v(rf_p,rf_n) vs lin 2 5.5e9 5.6e9 1
setplot noise1
write noise_spectrum.raw all
setplot noise2
write noise_total.raw all
.endc
.end
