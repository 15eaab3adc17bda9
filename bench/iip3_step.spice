* moina iip3 bench in the gain step: two-tone intercept at 5.50 and 5.52 GHz

.include environment.spice
.include rf_source.spice
.param step=1

* -30 dBm a tone available from 100 ohm, 28.28 mV peak EMF each, as in
* high gain
.param tone=28.28m
vrf emf tone_2 sin(0 {tone} 5.50e9)
vrf_2 tone_2 0 sin(0 {tone} 5.52e9)
ven en_drive 0 {vdd}

* 3 ns to settle, then one 50 ns beat period for the FFT. 10 ns of settling
* gave the same IIP3 within 0.02 dB at tt on the own extracted netlist.
* trtol=50 keeps every time step at the 4 ps maximum. Steps that follow the
* signal made IM3 of their own, 8 dB above the circuit's. With even steps,
* 1 and 2 ps agree within 0.05 dB, and so do reltol 1e-5 and 1e-6; 4 ps
* agrees with 2 ps within 0.09 dB at the five corners on the own extracted
* netlist, in half the run time.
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
