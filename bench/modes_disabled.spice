* moina disabled modes bench: current with EN low in every mode code, and the mode pins' pull-downs

.include environment.spice
.include rf_source.spice
.param mode_pwl=1

vrf emf 0 dc 0

* EN low while (step, byp) goes through 00, 01, 10 and 11, 400 ns each, then
* EN high with both pins still high, 100 ps edges
* A transient, because a failed operating point would pass silently as a
* transient one and leave the decoder anywhere.
ven en_drive 0 pwl(0 0 1.6u 0 1.6001u {vdd})
vstep step_drive 0 pwl(0 0 800n 0 800.1n {vdd})
vbyp byp_drive 0 pwl(0 0 400n 0 400.1n {vdd} 800n {vdd} 800.1n 0 1.2u 0 1.2001u {vdd})

.option method=gear
.control
save v(en) v(step) v(byp) i(vdd_meter) i(vref_meter) i(vstep) i(vbyp)
tran 1n 2u
let en = v(en)
let mode_step = v(step)
let mode_byp = v(byp)
let isupply = i(vdd_meter)
let iref = i(vref_meter)
let istep = -i(vstep)
let ibyp = -i(vbyp)
write modes_disabled.raw en mode_step mode_byp isupply iref istep ibyp
.endc
