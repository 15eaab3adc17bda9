* moina compression bench: a 5.5 GHz tone in six rising steps for the model's cubic

.include environment.spice
.include rf_source.spice

* -20, -14, -11, -8, -6.5 and -5 dBm available from 100 ohm, 2 ns each,
* which reaches about 1 dB of compression at every corner. Each step falls on
* a zero of the tone, 11 periods apart, and the tone settles within 0.75 ns of
* a step, so the model takes the last 5 periods of each.
vlevel level 0 pwl(0 0.089443 2n 0.089443 2.001n 0.17846 4n 0.17846 4.001n 0.25208
+ 6n 0.25208 6.001n 0.35608 8n 0.35608 8.001n 0.4232 10n 0.4232 10.001n 0.50297)
brf emf 0 v = v(level) * sin(2 * pi * 5.5e9 * time)
ven en_drive 0 {vdd}

* Gear steps held at the 1 ps maximum by trtol=50. Gear's damping at 2 ps
* still moved the cubic's IIP3 by 0.12 dB at ss_cold, and trapezoidal steps
* stopped there on a too small time step.
.option method=gear reltol=1e-4 trtol=50
.control
save v(emf) v(mix_g_p) v(mix_g_n)
tran 2p 12n 0 1p
let vemf = v(emf)
let vout_d = v(mix_g_p) - v(mix_g_n)
write compression.raw vemf vout_d
.endc
