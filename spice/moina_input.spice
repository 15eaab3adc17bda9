* moina_input: input pair with DC blocks and gate bias resistors

.subckt moina_input in_p in_n g_p g_n s_p s_n d1_p d1_n vb vss

* DC blocks
* 2.0 pF, 15 times Cgs, so the match hardly moves with the MIM corner
xcin_p in_p g_p cap_cmim w=36.5u l=36.5u
xcin_n in_n g_n cap_cmim w=36.5u l=36.5u

* gate bias, 20.8 kohm each
* large against 1/(w Cgs) and quiet enough to keep Rb noise near the budget
xrb_p vb g_p vss rppd w=0.5u l=40u
xrb_n vb g_n vss rppd w=0.5u l=40u

* M1p, M1n: 26 instances of 2 x 2 um fingers, 104 um a side
* 22 uA/um (2.3 mA a side): vgs 0.62 V, gm/ID 9.97 /V, fT 19.2 GHz, Cgd 2.22 fF an instance
* (sg13_lv_nmos_l0p13.csv at vds 0.35 V). Fewer, denser fingers than a textbook
* stage, because the kit's Cgd is 0.3 of Cgg and the 2 Cgd gate shunt halves
* the real part of the input impedance.
* Gate resistance from the kit's PSP card: 67.5 ohm an instance
* (rgo 40 + the rshg term 27.5 for two 2 um fingers), 2.60 ohm a side
* repeat 26: xm1p_{i} d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_1 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_2 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_3 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_4 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_5 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_6 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_7 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_8 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_9 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_10 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_11 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_12 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_13 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_14 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_15 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_16 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_17 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_18 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_19 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_20 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_21 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_22 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_23 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_24 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_25 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1p_26 d1_p g_p s_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
* end repeat
* repeat 26: xm1n_{i} d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_1 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_2 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_3 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_4 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_5 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_6 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_7 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_8 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_9 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_10 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_11 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_12 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_13 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_14 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_15 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_16 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_17 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_18 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_19 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_20 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_21 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_22 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_23 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_24 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_25 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm1n_26 d1_n g_n s_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
* end repeat

.ends moina_input
