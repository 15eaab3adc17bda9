* moina_core_estimates: wire load estimates of the core for schematic runs
*
* The drawn core carries its wiring in the extracted netlist. Schematic runs
* (signoff sim --schematic -D schematics=build/estimated) get these lines
* inside moina_core through make estimated, so that the schematic stays a
* predictor of the extracted core. LVS reads spice/moina_core.spice, which has
* none of these ideal elements.

.subckt moina_core_estimates g_p g_n d1_p d1_n s_p s_n out_p out_n vss
* to vss: gate straps over field, drain tracks, output and source straps
cwire_g_p g_p vss 15f
cwire_g_n g_n vss 15f
cwire_d1_p d1_p vss 10f
cwire_d1_n d1_n vss 10f
cwire_out_p out_p vss 20f
cwire_out_n out_n vss 20f
cwire_s_p s_p vss 10f
cwire_s_n s_n vss 10f
* gate to drain, same side and cross-over, where the tracks run side by side
cwire_gd_p g_p d1_p 5f
cwire_gd_n g_n d1_n 5f
cwire_gx_p g_p d1_n 5f
cwire_gx_n g_n d1_p 5f
.ends moina_core_estimates
