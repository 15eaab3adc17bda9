* moina node voltages in the RF bypass at 5.5 GHz, for tools/bypass_im3.py

.include environment.spice
.include rf_source.spice
.param byp=1

vrf emf 0 dc 0 ac 1
ven en_drive 0 {vdd}

* The second run drives the mixer inputs with 1 A differential and the EMF
* off. By reciprocity a node's voltage in that run is the differential output
* voltage for 1 A injected at that node, which saves a source at every
* hierarchical node.
iout mix_g_n mix_g_p dc 0 ac 0
* 1 A into rf_p for the third run, which checks the reciprocity at the pin
irf 0 rf_p dc 0 ac 0

.control
set numdgt=12
op
let dc_rf_p = v(rf_p)
let dc_g_p = v(xdut.xcore.g_p)
let dc_s_p = v(xdut.s_p)
let dc_d1_p = v(xdut.xcore.d1_p)
let dc_ba_p = v(xdut.xstep.ba_p)
let dc_bb_p = v(xdut.xstep.bb_p)
let dc_out_p = v(out_p)
let dc_mix_g_p = v(mix_g_p)
let dc_bypass = v(xdut.xstep.bypass)
print dc_rf_p dc_g_p dc_s_p dc_d1_p dc_ba_p dc_bb_p dc_out_p dc_mix_g_p dc_bypass

ac lin 1 5.5e9 5.5e9
let vin_d = v(port_p) - v(port_n)
let vout_d = v(mix_g_p) - v(mix_g_n)
let port_re = real(vin_d)
let port_im = imag(vin_d)
let out_re = real(vout_d)
let out_im = imag(vout_d)
let rf_p_re = real(v(rf_p))
let rf_p_im = imag(v(rf_p))
let rf_n_re = real(v(rf_n))
let rf_n_im = imag(v(rf_n))
let g_p_re = real(v(xdut.xcore.g_p))
let g_p_im = imag(v(xdut.xcore.g_p))
let g_n_re = real(v(xdut.xcore.g_n))
let g_n_im = imag(v(xdut.xcore.g_n))
let s_p_re = real(v(xdut.s_p))
let s_p_im = imag(v(xdut.s_p))
let d1_p_re = real(v(xdut.xcore.d1_p))
let d1_p_im = imag(v(xdut.xcore.d1_p))
let ba_p_re = real(v(xdut.xstep.ba_p))
let ba_p_im = imag(v(xdut.xstep.ba_p))
let ba_n_re = real(v(xdut.xstep.ba_n))
let ba_n_im = imag(v(xdut.xstep.ba_n))
let bb_p_re = real(v(xdut.xstep.bb_p))
let bb_p_im = imag(v(xdut.xstep.bb_p))
let bb_n_re = real(v(xdut.xstep.bb_n))
let bb_n_im = imag(v(xdut.xstep.bb_n))
let out_p_re = real(v(out_p))
let out_p_im = imag(v(out_p))
let out_n_re = real(v(out_n))
let out_n_im = imag(v(out_n))
print port_re port_im out_re out_im
print rf_p_re rf_p_im rf_n_re rf_n_im g_p_re g_p_im g_n_re g_n_im
print s_p_re s_p_im d1_p_re d1_p_im
print ba_p_re ba_p_im ba_n_re ba_n_im bb_p_re bb_p_im bb_n_re bb_n_im
print out_p_re out_p_im out_n_re out_n_im

alter vrf acmag = 0
alter iout acmag = 1
ac lin 1 5.5e9 5.5e9
let zout_re = real(v(mix_g_p) - v(mix_g_n))
let zout_im = imag(v(mix_g_p) - v(mix_g_n))
let z_rf_p_re = real(v(rf_p))
let z_rf_p_im = imag(v(rf_p))
let z_rf_n_re = real(v(rf_n))
let z_rf_n_im = imag(v(rf_n))
let z_g_p_re = real(v(xdut.xcore.g_p))
let z_g_p_im = imag(v(xdut.xcore.g_p))
let z_g_n_re = real(v(xdut.xcore.g_n))
let z_g_n_im = imag(v(xdut.xcore.g_n))
let z_ba_p_re = real(v(xdut.xstep.ba_p))
let z_ba_p_im = imag(v(xdut.xstep.ba_p))
let z_ba_n_re = real(v(xdut.xstep.ba_n))
let z_ba_n_im = imag(v(xdut.xstep.ba_n))
let z_bb_p_re = real(v(xdut.xstep.bb_p))
let z_bb_p_im = imag(v(xdut.xstep.bb_p))
let z_bb_n_re = real(v(xdut.xstep.bb_n))
let z_bb_n_im = imag(v(xdut.xstep.bb_n))
let z_out_p_re = real(v(out_p))
let z_out_p_im = imag(v(out_p))
let z_out_n_re = real(v(out_n))
let z_out_n_im = imag(v(out_n))
print zout_re zout_im
print z_rf_p_re z_rf_p_im z_rf_n_re z_rf_n_im z_g_p_re z_g_p_im z_g_n_re z_g_n_im
print z_ba_p_re z_ba_p_im z_ba_n_re z_ba_n_im z_bb_p_re z_bb_p_im z_bb_n_re z_bb_n_im
print z_out_p_re z_out_p_im z_out_n_re z_out_n_im

alter iout acmag = 0
alter irf acmag = 1
ac lin 1 5.5e9 5.5e9
let forward_rf_p_re = real(v(mix_g_p) - v(mix_g_n))
let forward_rf_p_im = imag(v(mix_g_p) - v(mix_g_n))
print forward_rf_p_re forward_rf_p_im
.endc
