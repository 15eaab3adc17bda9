* moina_neutral: cross-coupled neutralization capacitors

.subckt moina_neutral g_p g_n d1_p d1_n

* 2 units of 7.3 fF a side, 15 fF, a quarter of Cgd of M1
* (2.22 fF an instance, 58 fF a side, sg13_lv_nmos_l0p13.csv at vgs 0.62 V).
* On the extracted core, 6 units left the input's real part at 30 ohm a side
* and S11 at -12 dB at best, and the gate wiring adds about 3 fF of same-side
* gate-drain coupling of its own.
* repeat 2: xcn_p{i} g_p d1_n cap_cmim w=2.15u l=2.15u
xcn_p1 g_p d1_n cap_cmim w=2.15u l=2.15u
xcn_p2 g_p d1_n cap_cmim w=2.15u l=2.15u
* end repeat
* repeat 2: xcn_n{i} g_n d1_p cap_cmim w=2.15u l=2.15u
xcn_n1 g_n d1_p cap_cmim w=2.15u l=2.15u
xcn_n2 g_n d1_p cap_cmim w=2.15u l=2.15u
* end repeat

* spares, both plates on the gate, so that a trim moves one unit
* repeat 4: xcn_p_spare{i} g_p g_p cap_cmim w=2.15u l=2.15u
xcn_p_spare1 g_p g_p cap_cmim w=2.15u l=2.15u
xcn_p_spare2 g_p g_p cap_cmim w=2.15u l=2.15u
xcn_p_spare3 g_p g_p cap_cmim w=2.15u l=2.15u
xcn_p_spare4 g_p g_p cap_cmim w=2.15u l=2.15u
* end repeat
* repeat 4: xcn_n_spare{i} g_n g_n cap_cmim w=2.15u l=2.15u
xcn_n_spare1 g_n g_n cap_cmim w=2.15u l=2.15u
xcn_n_spare2 g_n g_n cap_cmim w=2.15u l=2.15u
xcn_n_spare3 g_n g_n cap_cmim w=2.15u l=2.15u
xcn_n_spare4 g_n g_n cap_cmim w=2.15u l=2.15u
* end repeat

.ends moina_neutral
