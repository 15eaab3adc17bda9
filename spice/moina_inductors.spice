* moina_inductors: lumped Ls, Ld and tail coil with their loss, and the RF pads

* The kit has no inductor model. Each on-chip coil is its DC resistance (the
* TopMetal2 trace, 11 mohm/sq) in series with the inductance, a share of which
* is shunted by a resistor so that the loss grows with frequency and the coil
* has its Q at 5.5 GHz. The loss follows TopMetal2's 3800 ppm/K (SG13G2
* Process Specification, sheet resistance temperature coefficients), so Q falls
* when hot. The shunt resistor stands for a loss near (w L)^2 / R, so its own
* coefficients are those of 1 / (1 + 3800 ppm/K dT), to second order. The shunt C to vss at each end is a TopMetal2 trace about 11 um
* above the substrate (3.1 aF/um2 as a plate, doubled for fringe).
.subckt moina_coil a b l_series=1n l_shunted=0.3n r_shunt=30 r_dc=1
l_series a m {l_series}
l_shunted m n {l_shunted}
r_shunt m n {r_shunt} tc1=-3.8e-3 tc2=1.444e-5
r_dc n b {r_dc} tc1=3.8e-3
.ends moina_coil

.subckt moina_inductors rf_p rf_n in_p in_n s_p s_n out_p out_n vdd vss

* RF pads, which are the macro's pins rf_p and rf_n. The gate coils are off
* chip, between the 100 ohm port and the pads. Each pad is a 60 um TopMetal2
* octagon with nothing below it and a 4 by 40 um TopMetal2 feed toward the
* core (layout/draw_pad.py). Magic gives 15.84 fF for the plate and 3.01 fF
* for the feed (make pad), against 94.61 fF for the kit's 80 um bondpad. The
* kit's 2 kV ESD diodes to vdd and vss add 54.67 fF at 0 V and 5.5 GHz at tt
* (52.02 fF at ss_cold, 56.65 fF at ff_hot, make pad), 73.52 fF a pin in all.
cpad_p rf_p vss 18.85f
xesd_vdd_p vdd rf_p vss diodevdd_2kv
xesd_vss_p vdd rf_p vss diodevss_2kv
cpad_n rf_n vss 18.85f
xesd_vdd_n vdd rf_n vss diodevdd_2kv
xesd_vss_n vdd rf_n vss diodevss_2kv

* wiring resistance of the pad to gate and source feeds and of the core's own
* straps, which a capacitance-only extraction leaves out
rfeed_g_p rf_p in_p 2 tc1=3.8e-3
rfeed_g_n rf_n in_n 2 tc1=3.8e-3
rfeed_s_p s_p feed_s_p 1 tc1=3.8e-3
rfeed_s_n s_n feed_s_n 1 tc1=3.8e-3

* Ls, 1.2 nH, Q 10 at 5.5 GHz, 0.91 ohm DC (83 squares)
* NF rises by about 0.1 dB for each 0.1 nH more, so it stays as small as the
* match allows.
xls_p feed_s_p tail moina_coil l_series=0.93277n l_shunted=0.3n r_shunt=29.61 r_dc=0.914
cls_p s_p vss 28f
xls_n feed_s_n tail moina_coil l_series=0.93277n l_shunted=0.3n r_shunt=29.61 r_dc=0.914
cls_n s_n vss 28f

* Ld, 2.6 nH, Q 10 at 5.5 GHz, 2.0 ohm DC (4 turns, 180 squares)
* It sets the gain level, about 1.2 dB for 0.3 nH, and with the 980 ohm load
* it puts the tank's peak above the band. The trace (about 15000 um2) gives
* 50 fF an end.
xld_p vdd out_p moina_coil l_series=2.0198n l_shunted=0.6500n r_shunt=64.77 r_dc=2.032
cld_p out_p vss 50f
xld_n vdd out_n moina_coil l_series=2.0198n l_shunted=0.6500n r_shunt=64.77 r_dc=2.032
cld_n out_n vss 50f
cld_vdd vdd vss 60f

* tail coil, 3.0 nH, Q 10 at 5.5 GHz, 1.42 ohm DC (3 turns 20 um wide, about
* 280 um across, 129 squares), where both Ls meet
* It carries no differential current. In common mode it adds 6 nH to each
* side's degeneration, which holds K_cm above 1 with vdd through 0.1 nH and
* vss through 2 nH, where 0.4 nH gave 0.40 (Design notes, Common-mode
* stability on the chip's supply networks). The wide trace keeps its DC drop
* to 7 mV, half of which the replica copies (moina_bias). The trace (about
* 52000 um2) gives 160 fF at the tail end.
xlt tail vss moina_coil l_series=2.3314n l_shunted=0.75n r_shunt=74.03 r_dc=1.42
clt tail vss 160f

.ends moina_inductors
