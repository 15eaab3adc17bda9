* moina modes bench: EN rises, then high gain, step and bypass in turn, each change once

.include environment.spice
.include rf_source.spice
.param mode_pwl=1

* sequence
* EN rises at 100 ns, then seven dwells of 600 ns: high gain, step, bypass,
* high gain, bypass, step, high gain. The step is (step, byp) = (1, 0) and the
* bypass (0, 1), so S->B and B->S move both pins at once. Every edge is 100 ps.
.param en_rise=100n dwell=600n edge=100p
.param t1={en_rise+1*dwell} t2={en_rise+2*dwell} t3={en_rise+3*dwell}
.param t4={en_rise+4*dwell} t5={en_rise+5*dwell} t6={en_rise+6*dwell}
.param t7={en_rise+7*dwell}
.csparam stop={t7}
ven en_drive 0 pwl(0 0 {en_rise} 0 {en_rise+edge} {vdd})
vstep step_drive 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0
+ {t5} 0 {t5+edge} {vdd} {t6} {vdd} {t6+edge} 0)
vbyp byp_drive 0 pwl(0 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0
+ {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} 0)

* RF source
* No tone unless a run sets tone_window=1 (the last 20 ns of each dwell) or
* tone_continuous=1 (the whole run). -40 dBm available from 100 ohm is 8.944 mV
* peak EMF. The bursts are 110 whole periods, so each starts and ends at a zero.
* The tick sources load nothing. Their pulse corners are breakpoints, 10 to a
* period, which hold the time step near 4.5 ps while a burst runs and nowhere
* else, since ngspice takes about four steps between two breakpoints. A count
* of 275 pulses ends each burst's ticks with the burst. A tone through the
* whole run caps the time step at a twentieth of a period instead.
.param tone_window=0 tone_continuous=0
.param tone=8.944m tone_hz=5.5e9 period={1/tone_hz} burst_s={110*period}
.csparam step_max={1n - tone_continuous*(1n - period/20)}
.func burst(stop) {u(time - stop + burst_s) * u(stop - time)
+ * sin(6.283185307179586 * tone_hz * (time - stop + burst_s))}
.if (tone_continuous == 1)
brf emf 0 v = {tone} * sin(6.283185307179586 * tone_hz * time)
.elseif (tone_window == 1)
brf emf 0 v = {tone} * (burst(t1) + burst(t2) + burst(t3) + burst(t4) + burst(t5)
+ + burst(t6) + burst(t7))
vtick_1 tick_1 0 pulse(0 1 {t1-burst_s} {period/10} {period/10} {period/10} {2*period/5} 275)
vtick_2 tick_2 0 pulse(0 1 {t2-burst_s} {period/10} {period/10} {period/10} {2*period/5} 275)
vtick_3 tick_3 0 pulse(0 1 {t3-burst_s} {period/10} {period/10} {period/10} {2*period/5} 275)
vtick_4 tick_4 0 pulse(0 1 {t4-burst_s} {period/10} {period/10} {period/10} {2*period/5} 275)
vtick_5 tick_5 0 pulse(0 1 {t5-burst_s} {period/10} {period/10} {period/10} {2*period/5} 275)
vtick_6 tick_6 0 pulse(0 1 {t6-burst_s} {period/10} {period/10} {period/10} {2*period/5} 275)
vtick_7 tick_7 0 pulse(0 1 {t7-burst_s} {period/10} {period/10} {period/10} {2*period/5} 275)
rtick_1 tick_1 0 1k
rtick_2 tick_2 0 1k
rtick_3 tick_3 0 1k
rtick_4 tick_4 0 1k
rtick_5 tick_5 0 1k
rtick_6 tick_6 0 1k
rtick_7 tick_7 0 1k
.else
vrf emf 0 dc 0
.endif

.option method=gear
.control
* vdump sits inside xcascode, which the extracted core flattens to
* xdut.xcore.xcascode_vdump
set vdump_net = xdut.xcore.xcascode_vdump
save v(en) v(step) v(byp) i(vdd_meter) i(vref_meter) v(emf) v(port_p) v(port_n) v(mix_g_p) v(mix_g_n)
save v(xdut.xcore.vb) v(xdut.xcore.vcas) v(xdut.xcore.sense) v(xdut.xcore.ncas) v(xdut.xcore.pg)
save v(xdut.xcore.rep) v(xdut.xcore.rep_s) v(xdut.xcore.nsrc_s) v(xdut.xcore.g_p) v(xdut.xcore.g_n)
save v(xdut.en_core) v(xdut.dump_b) v(xdut.xstep.bypass_b) v(xdut.xstep.bypass) v($vdump_net)
tran 1n $&stop 0 $&step_max

let en = v(en)
let mode_step = v(step)
let mode_byp = v(byp)
let isupply = i(vdd_meter)
let iref = i(vref_meter)
let vb = v(xdut.xcore.vb)
let vcas = v(xdut.xcore.vcas)
let sense = v(xdut.xcore.sense)
let ncas = v(xdut.xcore.ncas)
let pg = v(xdut.xcore.pg)
let rep = v(xdut.xcore.rep)
let rep_s = v(xdut.xcore.rep_s)
let nsrc_s = v(xdut.xcore.nsrc_s)
let g_p = v(xdut.xcore.g_p)
let g_n = v(xdut.xcore.g_n)
let en_core = v(xdut.en_core)
let dump_b = v(xdut.dump_b)
let bypass_b = v(xdut.xstep.bypass_b)
let bypass = v(xdut.xstep.bypass)
let vdump = v($vdump_net)
let vemf = v(emf)
let vin_d = v(port_p) - v(port_n)
let vout_d = v(mix_g_p) - v(mix_g_n)
write modes.raw en mode_step mode_byp isupply iref vb vcas sense ncas pg rep rep_s nsrc_s
+ g_p g_n en_core dump_b bypass_b bypass vdump vemf vin_d vout_d
.endc
