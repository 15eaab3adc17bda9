* moina_core: the drawn core of moina

.include moina_input.spice
.include moina_neutral.spice
.include moina_cascode.spice
.include moina_bias.spice

.subckt moina_core in_p in_n s_p s_n out_p out_n iref en dump_b vdd vss

xinput in_p in_n g_p g_n s_p s_n d1_p d1_n vb vss moina_input
xneutral g_p g_n d1_p d1_n moina_neutral
xcascode d1_p d1_n out_p out_n vcas dump_b vdd vss moina_cascode
* the bias nets are core nets, so that the power bench finds them by the same
* names on the schematic and on the extracted core
xbias iref en vb vcas sense ncas pg rep rep_s nsrc_s vdd vss moina_bias

* supply decoupling, 2 x 5.0 pF, each damped by its own rppd
* The two bond wires and 10 pF ring near 2 GHz in common mode, and the shared
* vss bond wire carries the core's common-mode current back to its input. About
* 37 ohm a branch keeps K_cm above 1 at both; 52 ohm left a dip at 3.4 GHz and
* 26 ohm one at 1.8 GHz.
xcdec_1 vdd dec_1 cap_cmim w=57.7u l=57.7u
xrdec_1 dec_1 vss vss rppd w=5u l=0.5u
xcdec_2 vdd dec_2 cap_cmim w=57.7u l=57.7u
xrdec_2 dec_2 vss vss rppd w=5u l=0.5u

.ends moina_core
