* moina iip3 bench: two-tone intercept at 5.50 and 5.52 GHz

.include environment.spice
.include rf_source.spice

* -30 dBm a tone available from 100 ohm, 28.28 mV peak EMF each
vrf emf tone_2 sin(0 28.28m 5.50e9)
vrf_2 tone_2 0 sin(0 28.28m 5.52e9)
ven en_drive 0 {vdd}

* 10 ns to settle, then one 50 ns beat period for the FFT.
* The tighter tolerances keep Newton's error well under the IM3 products.
.option method=gear reltol=1e-5 vntol=1e-9 abstol=1e-14
.control
save v(emf) v(mix_g_p) v(mix_g_n)
tran 2p 60n
let vemf = v(emf)
let vout_d = v(mix_g_p) - v(mix_g_n)
write iip3.raw vemf vout_d
.endc
