* moina_neutral: cross-coupled neutralization capacitors

.subckt moina_neutral g_p g_n d1_p d1_n

* 8 units of 7.3 fF a side, 58 fF against Cgd of M1
* (2.22 fF an instance, 58 fF a side, sg13_lv_nmos_l0p13.csv at vgs 0.62 V)
* Small units so that extraction can be met by moving one unit.
* repeat 8: xcn_p{i} g_p d1_n cap_cmim w=2.15u l=2.15u
xcn_p1 g_p d1_n cap_cmim w=2.15u l=2.15u
xcn_p2 g_p d1_n cap_cmim w=2.15u l=2.15u
xcn_p3 g_p d1_n cap_cmim w=2.15u l=2.15u
xcn_p4 g_p d1_n cap_cmim w=2.15u l=2.15u
xcn_p5 g_p d1_n cap_cmim w=2.15u l=2.15u
xcn_p6 g_p d1_n cap_cmim w=2.15u l=2.15u
xcn_p7 g_p d1_n cap_cmim w=2.15u l=2.15u
xcn_p8 g_p d1_n cap_cmim w=2.15u l=2.15u
* end repeat
* repeat 8: xcn_n{i} g_n d1_p cap_cmim w=2.15u l=2.15u
xcn_n1 g_n d1_p cap_cmim w=2.15u l=2.15u
xcn_n2 g_n d1_p cap_cmim w=2.15u l=2.15u
xcn_n3 g_n d1_p cap_cmim w=2.15u l=2.15u
xcn_n4 g_n d1_p cap_cmim w=2.15u l=2.15u
xcn_n5 g_n d1_p cap_cmim w=2.15u l=2.15u
xcn_n6 g_n d1_p cap_cmim w=2.15u l=2.15u
xcn_n7 g_n d1_p cap_cmim w=2.15u l=2.15u
xcn_n8 g_n d1_p cap_cmim w=2.15u l=2.15u
* end repeat

* spares, both plates on the gate until a trim needs them
xcn_p_spare g_p g_p cap_cmim w=2.15u l=2.15u
xcn_n_spare g_n g_n cap_cmim w=2.15u l=2.15u

.ends moina_neutral
