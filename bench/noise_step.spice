* moina noise bench in the gain step: spot noise figure at 5.5 GHz

.include environment.spice
.include rf_source.spice
.param step=1

vrf emf 0 dc 0 ac 1
ven en_drive 0 {vdd}

.control
noise v(mix_g_p, mix_g_n) vrf lin 3 5.49e9 5.51e9 1
setplot noise1
write noise_spectrum.raw all
setplot noise2
write noise_total.raw all
.endc
