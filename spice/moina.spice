* moina: 5 GHz differential LNA macro, core and lumped inductors

* moina_core and moina_step are not included here, because each run supplies
* the netlist under test: the schematic, with or without wire load estimates,
* or the core as extracted from its layout, and moina_step's schematic until
* it is drawn
.include moina_inductors.spice

.subckt moina rf_p rf_n out_p out_n iref en step byp vdd vss
* the mode decoder drives the core's EN, low in the bypass and with EN low,
* and its dump_b, low in the step alone
xstep rf_p rf_n out_p out_n en step byp en_core dump_b vdd vss moina_step
xcore in_p in_n s_p s_n out_p out_n iref en_core dump_b vdd vss moina_core
xind rf_p rf_n in_p in_n s_p s_n out_p out_n vdd vss moina_inductors
.ends moina
