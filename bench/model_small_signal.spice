* moina model bench: node voltages and coil currents for the small-signal fit

.include environment.spice
.include rf_source.spice

vrf emf 0 dc 0 ac 1
ven en_drive 0 {vdd}

* Half-circuit phasors, (p - n) / 2, for 0.5 V of EMF a side. The coil
* currents are the branch currents of the off-chip Lg and of Ls's series
* part. The port's current is Lg's plus that of the board's Cb.
.control
op
ac lin 81 4.5e9 6.5e9
let v_port = (v(port_p) - v(port_n)) / 2
let v_rf = (v(rf_p) - v(rf_n)) / 2
let v_in = (v(xdut.in_p) - v(xdut.in_n)) / 2
let v_g = (v(xdut.xcore.g_p) - v(xdut.xcore.g_n)) / 2
let v_s = (v(xdut.s_p) - v(xdut.s_n)) / 2
let v_out = (v(out_p) - v(out_n)) / 2
let v_mix = (v(mix_g_p) - v(mix_g_n)) / 2
let i_g = (i(llg_p) - i(llg_n)) / 2
let i_s = (i(l.xdut.xind.xls_p.l_series) - i(l.xdut.xind.xls_n.l_series)) / 2
write model_ac.raw v_port v_rf v_in v_g v_s v_out v_mix i_g i_s
noise v(mix_g_p, mix_g_n) vrf lin 29 4.8e9 6.2e9
setplot noise1
write model_noise.raw inoise_spectrum onoise_spectrum
.endc
