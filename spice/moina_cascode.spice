* moina_cascode: cascode pair, tank trim and load

.subckt moina_cascode d1_p d1_n out_p out_n vcas vdd vss

* M2p, M2n: 26 instances of 2 x 2 um fingers, 104 um a side, the density of M1
* 22 uA/um: vgs 0.60 V, gm/ID 10.1 /V, gm2 about 22 mS, fT 19.2 GHz
* (sg13_lv_nmos_l0p13.csv at vds 0.60 V, the nearest to its 0.85 V)
* Gate resistance 67.5 ohm an instance, 2.60 ohm a side, into the decoupled vcas
* repeat 26: xm2p_{i} out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_1 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_2 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_3 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_4 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_5 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_6 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_7 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_8 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_9 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_10 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_11 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_12 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_13 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_14 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_15 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_16 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_17 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_18 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_19 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_20 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_21 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_22 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_23 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_24 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_25 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2p_26 out_p vcas d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
* end repeat
* repeat 26: xm2n_{i} out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_1 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_2 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_3 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_4 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_5 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_6 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_7 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_8 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_9 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_10 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_11 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_12 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_13 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_14 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_15 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_16 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_17 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_18 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_19 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_20 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_21 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_22 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_23 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_24 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_25 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2n_26 out_n vcas d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
* end repeat

* load, 980 ohm beside Ld (758 rsil and 221 rppd at tt)
* The tank is centred above the band, so that its rise offsets the fall of
* the board match from 5.15 to 5.85 GHz. Twice the old 490 ohm keeps the gain
* level with Ld at 2.6 nH. rsil (+3100 ppm/K) and rppd (+170 ppm/K) in series
* give about +2400 ppm/K against Ld's loss over temperature. No trim MIM, so
* the centre stays still over the MIM corner.
xrl_p vdd rl_p vss rsil w=0.5u l=55u
xrlp_p rl_p out_p vss rppd w=2u l=1.44u
xrl_n vdd rl_n vss rsil w=0.5u l=55u
xrlp_n rl_n out_n vss rppd w=2u l=1.44u

* vcas decoupling, 2.0 pF
xcvcas vcas vss cap_cmim w=36.5u l=36.5u

.ends moina_cascode
