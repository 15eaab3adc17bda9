* moina power bench: supply power, core current, replica ratio and bias margins with EN high

.include environment.spice
.include rf_source.spice

vrf emf 0 dc 0
ven en_drive 0 {vdd}

* saturation probes
* Each copy gets the terminal voltages of a device in moina from controlled
* sources, and its own Vds and Vdsat are printed. moina's devices are renumbered
* on the extracted core, and these copies are not.
em1p_d m1p_d 0 xdut.xcore.d1_p 0 1
em1p_g m1p_g 0 xdut.xcore.g_p 0 1
em1p_s m1p_s 0 xdut.s_p 0 1
xm1p_copy m1p_d m1p_g m1p_s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
em1n_d m1n_d 0 xdut.xcore.d1_n 0 1
em1n_g m1n_g 0 xdut.xcore.g_n 0 1
em1n_s m1n_s 0 xdut.s_n 0 1
xm1n_copy m1n_d m1n_g m1n_s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
em2p_d m2p_d 0 out_p 0 1
em2p_g m2p_g 0 xdut.xcore.vcas 0 1
em2p_s m2p_s 0 xdut.xcore.d1_p 0 1
xm2p_copy m2p_d m2p_g m2p_s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
em2n_d m2n_d 0 out_n 0 1
em2n_g m2n_g 0 xdut.xcore.vcas 0 1
em2n_s m2n_s 0 xdut.xcore.d1_n 0 1
xm2n_copy m2n_d m2n_g m2n_s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
epsh_d psh_d 0 vss 0 1
epsh_g psh_g 0 xdut.xcore.sense 0 1
epsh_s psh_s 0 xdut.xcore.vcas 0 1
xmpsh_copy psh_d psh_g psh_s vdd sg13_lv_pmos w=20u l=0.13u ng=4
esen_d sen_d 0 xdut.xcore.sense 0 1
esen_g sen_g 0 xdut.xcore.vcas 0 1
esen_s sen_s 0 xdut.xcore.ncas 0 1
xm2c_copy sen_d sen_g sen_s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1

.option method=gear
.control
save i(vsup) i(vdd_meter) i(vref_meter) v(vdd_board) v(iref) v(xdut.xcore.vcas)
save i(l.xdut.xind.xls_p.l_series) i(l.xdut.xind.xls_n.l_series)
save @n.xm1p_copy.nsg13_lv_nmos[vds] @n.xm1p_copy.nsg13_lv_nmos[vdss]
save @n.xm1n_copy.nsg13_lv_nmos[vds] @n.xm1n_copy.nsg13_lv_nmos[vdss]
save @n.xm2p_copy.nsg13_lv_nmos[vds] @n.xm2p_copy.nsg13_lv_nmos[vdss]
save @n.xm2n_copy.nsg13_lv_nmos[vds] @n.xm2n_copy.nsg13_lv_nmos[vdss]
save @n.xmpsh_copy.nsg13_lv_pmos[vds] @n.xmpsh_copy.nsg13_lv_pmos[vdss] @n.xmpsh_copy.nsg13_lv_pmos[ids]
save @n.xm2c_copy.nsg13_lv_nmos[vds] @n.xm2c_copy.nsg13_lv_nmos[vdss]
tran 0.1n 200n

* supply power, reference branch included, taken at moina's own pin
let isupply = i(vdd_meter)
meas tran isupply_a avg isupply from=100n to=200n
meas tran iref_a avg i(vref_meter) from=100n to=200n
let vsupply = v(vdd_board)
let power_mw = (isupply_a + iref_a) * vsupply[0] * 1000
print power_mw

* rail clamp leakage, the rest of vsup's current
let iclamp = -i(vsup) - i(vdd_meter)
meas tran iclamp_a avg iclamp from=100n to=200n
let clamp_leak_ua = iclamp_a * 1e6
print clamp_leak_ua

* core current a side and the replica ratio
* Taken in Ls, which carries exactly the M1 current, where Ld shares its
* current with the load rppd.
let core_p = i(l.xdut.xind.xls_p.l_series)
let core_n = i(l.xdut.xind.xls_n.l_series)
meas tran icore_p_a avg core_p from=100n to=200n
meas tran icore_n_a avg core_n from=100n to=200n
let icore_p_ma = icore_p_a * 1000
let icore_n_ma = icore_n_a * 1000
let replica_ratio = (icore_p_a + icore_n_a) / (2 * 26 * iref_a)
print icore_p_ma icore_n_ma replica_ratio

* reference pin and vcas
meas tran iref_pin_v avg v(iref) from=100n to=200n
meas tran vcas_v avg v(xdut.xcore.vcas) from=100n to=200n
let iref_ua = iref_a * 1e6
print iref_ua

* saturation margins, Vds - Vdsat, the lower side for M1 and M2
meas tran m1p_vds avg @n.xm1p_copy.nsg13_lv_nmos[vds] from=100n to=200n
meas tran m1p_vdss avg @n.xm1p_copy.nsg13_lv_nmos[vdss] from=100n to=200n
meas tran m1n_vds avg @n.xm1n_copy.nsg13_lv_nmos[vds] from=100n to=200n
meas tran m1n_vdss avg @n.xm1n_copy.nsg13_lv_nmos[vdss] from=100n to=200n
meas tran m2p_vds avg @n.xm2p_copy.nsg13_lv_nmos[vds] from=100n to=200n
meas tran m2p_vdss avg @n.xm2p_copy.nsg13_lv_nmos[vdss] from=100n to=200n
meas tran m2n_vds avg @n.xm2n_copy.nsg13_lv_nmos[vds] from=100n to=200n
meas tran m2n_vdss avg @n.xm2n_copy.nsg13_lv_nmos[vdss] from=100n to=200n
meas tran vcas_out_vds avg @n.xmpsh_copy.nsg13_lv_pmos[vds] from=100n to=200n
meas tran vcas_out_vdss avg @n.xmpsh_copy.nsg13_lv_pmos[vdss] from=100n to=200n
let m1_margin_v = m1p_vds - m1p_vdss
if m1n_vds - m1n_vdss < m1_margin_v
  let m1_margin_v = m1n_vds - m1n_vdss
end
let m2_margin_v = m2p_vds - m2p_vdss
if m2n_vds - m2n_vdss < m2_margin_v
  let m2_margin_v = m2n_vds - m2n_vdss
end
let vcas_out_margin_v = vcas_out_vds - vcas_out_vdss
meas tran vcas_sense_vds avg @n.xm2c_copy.nsg13_lv_nmos[vds] from=100n to=200n
meas tran vcas_sense_vdss avg @n.xm2c_copy.nsg13_lv_nmos[vdss] from=100n to=200n
let vcas_sense_margin_v = vcas_sense_vds - vcas_sense_vdss
print m1_margin_v m2_margin_v vcas_out_margin_v vcas_sense_margin_v

* current in the vcas output device, above zero while the loop holds vcas
meas tran vcas_out_a avg @n.xmpsh_copy.nsg13_lv_pmos[ids] from=100n to=200n
let vcas_out_ua = vcas_out_a * 1e6
print vcas_out_ua
.endc
