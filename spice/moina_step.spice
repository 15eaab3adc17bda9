* moina_step: mode decoder, 6 dB gain step and RF bypass of moina

* Modes (en, step, byp): en low is off whatever the codes; 1 0 0 is high gain,
* the circuit that the specification's rows judge; 1 1 0 is the step; 1 x 1 is
* the bypass, with the core off. en_core drives the core's EN, and dump_b its
* dump pair's gate switch, which makes the step.
.subckt moina_step rf_p rf_n out_p out_n en step byp en_core dump_b vdd vss

* weak pull-downs, so that a floating mode pin means high gain
* 0.15 um wide and 25 um long: 1.7 uA or less with the pin driven high (20 um
* drew 2.06 uA at ff_cold)
xmpd_step step vdd vss vss sg13_lv_nmos w=0.15u l=25u ng=1
xmpd_byp byp vdd vss vss sg13_lv_nmos w=0.15u l=25u ng=1

* decoder, static CMOS, minimum length, PMOS twice the NMOS width
* bypb = not byp
xmp_bypb bypb byp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn_bypb bypb byp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* core_b = nand(en, bypb); en_core = not core_b
xmp_coreb1 core_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp_coreb2 core_b bypb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn_coreb1 core_b en coreb_m vss sg13_lv_nmos w=1u l=0.13u ng=1
xmn_coreb2 coreb_m bypb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp_core en_core core_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn_core en_core core_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* dump_b = nand(en, step, bypb), low in the step alone, to the core's dump gate switch
xmp_db1 dump_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp_db2 dump_b step vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp_db3 dump_b bypb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn_db1 dump_b en db_m1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmn_db2 db_m1 step db_m2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmn_db3 db_m2 bypb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* bypass_b = nand(en, byp), to the tank-side switches; bypass = not bypass_b,
* to the pin-side switches
xmp_pb1 bypass_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp_pb2 bypass_b byp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn_pb1 bypass_b en pb_m vss sg13_lv_nmos w=1u l=0.13u ng=1
xmn_pb2 pb_m byp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp_pin bypass bypass_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn_pin bypass bypass_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* bypass path from each RF pin to its output, a switch at each end
* With the core off the pin has the susceptance of high gain but almost none
* of its conductance, so the path must bring in about 4.3 mS with no
* susceptance of its own, which holds the match with the same gate coil.
* pin side, NMOS at DC 0: 6 um, 110 ohm on. Its channel capacitance when on
* is the pin's, and 20 um (33 ohm) pulled the bypass match down to 5.3 GHz.
xmbs_p rf_p bypass ba_p vss sg13_lv_nmos w=6u l=0.13u ng=3
xmbs_n rf_n bypass ba_n vss sg13_lv_nmos w=6u l=0.13u ng=3
* DC block, 1.0 pF, a small part of the path's impedance
xcbs_p ba_p bb_p cap_cmim w=25.8u l=25.8u
xcbs_n ba_n bb_n cap_cmim w=25.8u l=25.8u
* output side, PMOS at DC vdd: 14 um, 140 ohm on, 8 fF at the tank when off
xmbo_p out_p bypass_b bb_p vdd sg13_lv_pmos w=14u l=0.13u ng=7
xmbo_n out_n bypass_b bb_n vdd sg13_lv_pmos w=14u l=0.13u ng=7
* 800 ohm behind the output switch, which flattens the load that the path
* sees against the tank's rise over the band and takes the bypass gain down
* to about 2 dB. It also holds bb at vdd while the path is off.
xrbb_p bb_p vdd vss rppd w=2u l=6u
xrbb_n bb_n vdd vss rppd w=2u l=6u
* keeps ba at vss while its switch is off
xrba_p ba_p vss vss rppd w=0.5u l=40u
xrba_n ba_n vss vss rppd w=0.5u l=40u

.ends moina_step
