* moina supply ramp bench: vdd from 0 to its corner value in 1 us with EN high, then a tone

.include environment.spice
.include rf_source.spice

* the vdd rail from 0 over 1 us
* The I/O ring (3.3 V) and the quad's LO gates (1.2 V) stay steady. The ring
* is a supply domain of its own and is taken to be up before the core rail,
* which is the order in which moina's supply pad and its clamp see vdd rise.
* The LO level is a fixed bias from the LO chain, which is not part of this
* start-up and sits at 1.2 V at every corner.
.param supply_ramp=1u

* EN tied to the rail, so it follows vdd through its 1 kohm
ven en_drive 0 pwl(0 0 {supply_ramp} {vdd})

* the function bench's tone, from 3.1 us
* -40 dBm available from 100 ohm, one period in 10 PWL segments, so that the
* time step is held near 4.5 ps only while the tone runs.
.param tone=8.944m period={1/5.5e9}
vrf emf 0 pwl(
+ 0 0 {1*period/10} {0.587785*tone} {2*period/10} {0.951057*tone} {3*period/10} {0.951057*tone}
+ {4*period/10} {0.587785*tone} {5*period/10} 0 {6*period/10} {-0.587785*tone} {7*period/10} {-0.951057*tone}
+ {8*period/10} {-0.951057*tone} {9*period/10} {-0.587785*tone} {10*period/10} 0)
+ td=3.1u r=0

* Trapezoidal steps, which hold the tone's amplitude at 40 steps a period,
* where gear's damping needs 80 (Design notes, Tone bursts in the modes deck)
.option method=trap
.control
* ngspice stalls on the kit's antenna diode at the vdd clamp's gate once its
* reverse bias passes about 80 mV, which it does as vdd rises, so its area part
* is taken out with m=0. It is a 0.3 um2 junction, well under 1 fF with fA of
* leakage, and nothing that moina draws depends on it.
alter @d.xpad_vdd.xpad.xnclamp.xdgate.d1[m]=0

save v(vdd_board) i(vdd_meter) i(vref_meter) v(emf) v(port_p) v(port_n) v(mix_g_p) v(mix_g_n)
tran 1n 3.12u
let vsupply = v(vdd_board)
let isupply = i(vdd_meter)
let iref = i(vref_meter)
let vemf = v(emf)
let vin_d = v(port_p) - v(port_n)
let vout_d = v(mix_g_p) - v(mix_g_n)
write supply_ramp.raw vsupply isupply iref vemf vin_d vout_d
.endc
