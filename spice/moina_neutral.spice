* moina_neutral: cross-coupled neutralization capacitors

.subckt moina_neutral g_p g_n d1_p d1_n

* 4 units of 14.0 fF a side, 56 fF against Cgd of M1
* (2.22 fF an instance, 58 fF a side, sg13_lv_nmos_l0p13.csv at vgs 0.62 V)
* repeat 4: xcn_p{i} g_p d1_n cap_cmim w=3u l=3u
xcn_p1 g_p d1_n cap_cmim w=3u l=3u
xcn_p2 g_p d1_n cap_cmim w=3u l=3u
xcn_p3 g_p d1_n cap_cmim w=3u l=3u
xcn_p4 g_p d1_n cap_cmim w=3u l=3u
* end repeat
* repeat 4: xcn_n{i} g_n d1_p cap_cmim w=3u l=3u
xcn_n1 g_n d1_p cap_cmim w=3u l=3u
xcn_n2 g_n d1_p cap_cmim w=3u l=3u
xcn_n3 g_n d1_p cap_cmim w=3u l=3u
xcn_n4 g_n d1_p cap_cmim w=3u l=3u
* end repeat

.ends moina_neutral
