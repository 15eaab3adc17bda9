* moina_neutral: cross-coupled neutralization capacitors

.subckt moina_neutral g_p g_n d1_p d1_n

* 6 units of 7.3 fF a side, 44 fF, three quarters of Cgd of M1
* (2.22 fF an instance, 58 fF a side, sg13_lv_nmos_l0p13.csv at vgs 0.62 V).
* Full neutralization halves the input's real part and couples the gain to
* the MIM corner by 0.5 dB for 10%, so we stop short of it.
* Small units so that a trim after extraction moves one unit.
* repeat 6: xcn_p{i} g_p d1_n cap_cmim w=2.15u l=2.15u
xcn_p1 g_p d1_n cap_cmim w=2.15u l=2.15u
xcn_p2 g_p d1_n cap_cmim w=2.15u l=2.15u
xcn_p3 g_p d1_n cap_cmim w=2.15u l=2.15u
xcn_p4 g_p d1_n cap_cmim w=2.15u l=2.15u
xcn_p5 g_p d1_n cap_cmim w=2.15u l=2.15u
xcn_p6 g_p d1_n cap_cmim w=2.15u l=2.15u
* end repeat
* repeat 6: xcn_n{i} g_n d1_p cap_cmim w=2.15u l=2.15u
xcn_n1 g_n d1_p cap_cmim w=2.15u l=2.15u
xcn_n2 g_n d1_p cap_cmim w=2.15u l=2.15u
xcn_n3 g_n d1_p cap_cmim w=2.15u l=2.15u
xcn_n4 g_n d1_p cap_cmim w=2.15u l=2.15u
xcn_n5 g_n d1_p cap_cmim w=2.15u l=2.15u
xcn_n6 g_n d1_p cap_cmim w=2.15u l=2.15u
* end repeat

* spares, both plates on the gate until a trim needs them
xcn_p_spare g_p g_p cap_cmim w=2.15u l=2.15u
xcn_n_spare g_n g_n cap_cmim w=2.15u l=2.15u

.ends moina_neutral
