* moina compression bench: a 5.5 GHz tone in four rising steps for the model's cubic

.include environment.spice
.include rf_source.spice

* -20, -12, -8 and -5 dBm available from 100 ohm, 2 ns each, which reaches
* about 1 dB of compression at every corner. Each step falls on a zero of the
* tone, 11 periods apart, and the tone settles within 0.75 ns of a step, so
* the model takes the last 5 periods of each.
vlevel level 0 pwl(0 0.08944 2n 0.08944 2.001n 0.2245 4n 0.2245 4.001n 0.3557 6n 0.3557 6.001n 0.5024)
brf emf 0 v = v(level) * sin(2 * pi * 5.5e9 * time)
ven en_drive 0 {vdd}

.option method=gear reltol=1e-4 trtol=50
.control
save v(emf) v(mix_g_p) v(mix_g_n)
tran 4p 8n
let vemf = v(emf)
let vout_d = v(mix_g_p) - v(mix_g_n)
write compression.raw vemf vout_d
.endc
