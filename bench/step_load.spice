* moina step_load bench: what moina_step adds at the RF pins and the outputs in high gain

* moina_step alone, EN high and both mode pins low, each node held at its DC
* in the macro: the pins at 0 V through the gate coils, the outputs at vdd
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vstep step 0 0
vbyp byp 0 0
vrf_p rf_p 0 dc 0 ac 0
vrf_n rf_n 0 dc 0 ac 0
vout_p out_p 0 dc {vdd} ac 0
vout_n out_n 0 dc {vdd} ac 0
xstep rf_p rf_n out_p out_n en step byp en_core dump_b vdd 0 moina_step
cen_core en_core 0 5f
cdump_b dump_b 0 5f

.control
let w = 2 * pi * 5.5e9

* from the p pin, every other node at AC ground
alter vrf_p ac = 1
ac lin 1 5.5e9 5.5e9
let y_pin = -i(vrf_p)
let y_out_pin = i(vout_p)
let pin_c_ff = imag(y_pin) / w * 1e15
let pin_r_kohm = 1 / real(y_pin) / 1e3
let out_to_pin_c_ff = abs(y_out_pin) / w * 1e15
print pin_c_ff pin_r_kohm out_to_pin_c_ff

* from the p output
alter vrf_p ac = 0
alter vout_p ac = 1
ac lin 1 5.5e9 5.5e9
let y_tank = -i(vout_p)
let tank_c_ff = imag(y_tank) / w * 1e15
let tank_r_kohm = 1 / real(y_tank) / 1e3
print tank_c_ff tank_r_kohm
.endc
