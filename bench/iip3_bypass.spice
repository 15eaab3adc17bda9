* moina iip3 bench in the RF bypass: two-tone intercept at 5.50 and 5.52 GHz

.include environment.spice
.include rf_source.spice
.param byp=1

* -10 dBm a tone available from 100 ohm, 282.8 mV peak EMF each, where the
* bypass's IM3 stands well above the simulator's floor
.param tone=282.8m
vrf emf tone_2 sin(0 {tone} 5.50e9)
vrf_2 tone_2 0 sin(0 {tone} 5.52e9)
ven en_drive 0 {vdd}

.option method=gear reltol=1e-5 vntol=1e-9 abstol=1e-12 trtol=50
.control
save v(emf) v(mix_g_p) v(mix_g_n)
* A 2 ps print step halves ngspice's first step, which at 40 fs failed on the
* I/O ring's iovdd at ff_hot. Every later step is the 4 ps maximum.
tran 2p 53n 0 4p
let vemf = v(emf)
let vout_d = v(mix_g_p) - v(mix_g_n)
write iip3.raw vemf vout_d
.endc
