* moina iip3 bench: two-tone intercept at 5.50 and 5.52 GHz

.include environment.spice
.include rf_source.spice

* -30 dBm a tone available from 100 ohm, 28.28 mV peak EMF each; the
* datasheet sweeps tone for its intercept plot
.param tone=28.28m
vrf emf tone_2 sin(0 {tone} 5.50e9)
vrf_2 tone_2 0 sin(0 {tone} 5.52e9)
ven en_drive 0 {vdd}

* 3 ns to settle, then one 50 ns beat period for the FFT. 10 ns of settling
* gave the same IIP3 within 0.02 dB at tt on the own extracted netlist.
* trtol=50 keeps every time step at the 4 ps maximum, because steps that
* follow the signal make IM3 of their own. Trapezoidal steps, because gear's
* damping at 4 ps moved IIP3 by up to 3.9 dB. At 4 ps the trapezoidal
* figure is within 0.02 dB of the one at 2 ps at the five corners.
.option method=trap reltol=1e-5 vntol=1e-9 abstol=1e-12 trtol=50
.control
save v(emf) v(mix_g_p) v(mix_g_n)
* A 2 ps print step halves ngspice's first step, which at 40 fs failed on the
* I/O ring's iovdd at ff_hot. Every later step is the 4 ps maximum.
tran 2p 53n 0 4p
let vemf = v(emf)
let vout_d = v(mix_g_p) - v(mix_g_n)
write iip3.raw vemf vout_d
.endc
