* moina function bench: power-down, enable, start-up and a tone through the whole circuit

.include environment.spice
.include rf_source.spice

* EN low for 50 ns, then high through 1 kohm with a 100 ps edge
ven en_drive 0 pwl(0 0 50n 0 50.1n {vdd})

* -40 dBm available from 100 ohm (8.944 mV peak EMF) at 5.5 GHz from 1.05 us.
* One period in 10 segments, repeated, because the PWL corners are breakpoints
* that hold the time step near 4.5 ps while the tone runs and nowhere else.
.param tone=8.944m period={1/5.5e9}
vrf emf 0 pwl(
+ 0 0 {1*period/10} {0.587785*tone} {2*period/10} {0.951057*tone} {3*period/10} {0.951057*tone}
+ {4*period/10} {0.587785*tone} {5*period/10} 0 {6*period/10} {-0.587785*tone} {7*period/10} {-0.951057*tone}
+ {8*period/10} {-0.951057*tone} {9*period/10} {-0.587785*tone} {10*period/10} 0)
+ td=1.05u r=0

* Trapezoidal steps, which hold the tone's amplitude at 40 steps a period,
* where gear's damping needs 80 (Design notes, Tone bursts in the modes deck)
.option method=trap
.control
save v(en) i(vsup) i(vdd_meter) i(vref_meter) v(emf) v(port_p) v(port_n) v(mix_g_p) v(mix_g_n)
tran 1n 1.07u
let en = v(en)
let isupply = i(vdd_meter)
let iref = i(vref_meter)
let iclamp = -i(vsup) - i(vdd_meter)
let vemf = v(emf)
let vin_d = v(port_p) - v(port_n)
let vout_d = v(mix_g_p) - v(mix_g_n)
write function.raw en isupply iref iclamp vemf vin_d vout_d
.endc
