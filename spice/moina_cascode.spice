* moina_cascode: cascode pair, dump pair of the gain step, and load

.subckt moina_cascode d1_p d1_n out_p out_n vcas dump_b vdd vss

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

* M3p, M3n: dump pair of the gain step, 28 instances of M2's unit a side
* With their gates on vcas, as M2's are, they take the share of M1's signal
* current that their size gives them, at the same Vgs, and return it to vdd:
* about 6 dB less in the tank, with M1, its match and the tank's shape
* unchanged. 28 instances to M2's 26 give 5.8 dB at tt, since M2's gm at half
* its current falls less than its current (ac_step bench trials on the
* extracted core). Off, with their gates at vss, they add their source
* junctions to d1 and cost about 0.1 dB of high gain.
* The kit's plain model, not rfmode=1 as M2 has: the RF model's non-quasi-
* static charge node, on a device held in cut-off, kept ngspice's time step
* near 1 ps in every transient bench (the power bench at ss_cold took more
* than 25 minutes for 200 ns, and 51 s on the plain model). It also drops the
* RF model's gate, junction and bulk resistances, so it loads d1 a little
* more: 0.025 dB more noise figure at the ss_hot_bcs crossing, the safe side.
* repeat 28: xm3p_{i} vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_1 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_2 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_3 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_4 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_5 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_6 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_7 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_8 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_9 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_10 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_11 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_12 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_13 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_14 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_15 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_16 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_17 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_18 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_19 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_20 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_21 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_22 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_23 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_24 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_25 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_26 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_27 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3p_28 vdd vdump d1_p vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
* end repeat
* repeat 28: xm3n_{i} vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_1 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_2 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_3 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_4 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_5 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_6 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_7 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_8 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_9 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_10 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_11 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_12 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_13 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_14 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_15 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_16 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_17 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_18 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_19 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_20 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_21 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_22 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_23 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_24 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_25 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_26 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_27 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
xm3n_28 vdd vdump d1_n vss sg13_lv_nmos w=4u l=0.13u ng=2 pre_layout=1
* end repeat

* dump gate switch: vdump follows vcas while dump_b is low (the step), and
* sits at vss otherwise. Both switches carry no DC current, so they stay
* small; vdump's own decoupling holds M3's gates quiet at RF.
xmpdump vdump dump_b vcas vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmndump vdump dump_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* vdump decoupling, 1.0 pF; the two sides' signal currents into it cancel,
* and it shares its charge with vcas's 2.0 pF when the step turns on
xcdump vdump vss cap_cmim w=25.8u l=25.8u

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
