* moina: 5 GHz differential LNA macro, core and lumped inductors

* moina_core is not included here, because each run supplies the netlist
* under test: the schematic, with or without wire load estimates, or the core
* as extracted from its layout
.include moina_inductors.spice

.subckt moina rf_p rf_n out_p out_n iref en vdd vss
xcore in_p in_n s_p s_n out_p out_n iref en vdd vss moina_core
xind rf_p rf_n in_p in_n s_p s_n out_p out_n vdd vss moina_inductors
.ends moina
