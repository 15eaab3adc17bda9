* moina_core_estimates: wire load estimates of the core for schematic runs
*
* The drawn core carries its wiring in the extracted netlist. Schematic runs
* (signoff sim --schematic -D schematics=build/estimated) get these lines
* inside moina_core through make estimated, so that the schematic stays a
* predictor of the extracted core. LVS reads spice/moina_core.spice, which has
* none of these ideal elements. The values are Magic's extraction of the drawn
* core (make extracted), rounded, the p side and its mirror, with the
* coupling to vcas and the other AC grounds counted to vss.

.subckt moina_core_estimates g_p g_n d1_p d1_n s_p s_n out_p out_n vss

* to vss: Cin bottom plate and gate straps, cascode links, source and output straps
cwire_g_p g_p vss 47f
cwire_g_n g_n vss 47f
cwire_d1_p d1_p vss 10f
cwire_d1_n d1_n vss 10f
cwire_s_p s_p vss 23f
cwire_s_n s_n vss 23f
cwire_out_p out_p vss 22f
cwire_out_n out_n vss 22f

* same side, along each cascode stack
cwire_gs_p g_p s_p 9f
cwire_gs_n g_n s_n 9f
cwire_gd_p g_p d1_p 4f
cwire_gd_n g_n d1_n 4f
cwire_ds_p d1_p s_p 14f
cwire_ds_n d1_n s_n 14f
cwire_do_p d1_p out_p 16f
cwire_do_n d1_n out_n 16f

* between the sides, where tracks of p and n run side by side
cwire_gg g_p g_n 9f
cwire_dd d1_p d1_n 6f
cwire_ss s_p s_n 7.5f
cwire_oo out_p out_n 7f
cwire_ox_p out_p d1_n 3.3f
cwire_ox_n out_n d1_p 3.3f
cwire_gx_p g_p d1_n 3.5f
cwire_gx_n g_n d1_p 3.5f
cwire_gsx_p g_p s_n 3f
cwire_gsx_n g_n s_p 3f
.ends moina_core_estimates
