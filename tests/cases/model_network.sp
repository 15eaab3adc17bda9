* model case: the model's half circuit in R, L, C and controlled sources, both sides

* Element values of one side; tests/test_model.py edits these lines.
.param c_b=0.42p r_b=1.378
.param l_g=3.7n r_g=4.262 c_pad=97f r_feed=2 c_in=2.06p c_shunt=136f r_gate=1.5 c_gs=225f
.param g_m=27.5m tau=11p l_s=1.2n r_s=5.04 g_m2=25m c_x=227f r_p=255 l_d=2.6n c_d=242f
.param k_mix=0.963 gamma=0.6 g_excess=2m
.temp 27

.subckt side emf port mix
* source, 50 ohm and noiseless, as in the benches, the board capacitor with
* its loss at the port, then the gate coil to the pad
rsource emf port 50 noisy=0
cb port b_loss {c_b}
rb b_loss 0 {r_b}
lg port a {l_g}
rg a rf {r_g}
cpad rf 0 {c_pad}
rfeed rf in {r_feed}
cin in g {c_in}
cshunt g 0 {c_shunt}
rgate g gi {r_gate}
cgs gi s {c_gs}
* a DC path for the gate, far above every impedance of the network
rhold_g g 0 1g noisy=0

* transconductance with a delay: a matched line carries v(gi, s)
egs sense 0 gi s 1
tdelay sense 0 late 0 z0=50 td={tau}
rmatch late 0 50 noisy=0
gm d s late 0 {g_m}

* degeneration, i(ls) is the coil current
ls s b {l_s}
rs b 0 {r_s}

* channel noise, 4kT gamma gm from d to s: a shorted resistor's noise
* current copied by a CCCS
rchannel nc 0 {1 / (gamma * g_m)}
vchannel nc 0 0
fchannel d s vchannel 1

* cascode node and cascode device, gate at AC ground
cx d 0 {c_x}
gcas out d 0 d {g_m2}
rhold d 0 1g noisy=0

* tank, excess noise at the drain and the mixer's divider
rp out 0 {r_p}
ld out 0 {l_d}
cd out 0 {c_d}
rexcess nx 0 {1 / g_excess}
vexcess nx 0 0
fexcess out 0 vexcess 1
emix mix 0 out 0 {k_mix}
.ends side

erf_p emf_p 0 emf 0 0.5
erf_n emf_n 0 emf 0 -0.5
xp emf_p port_p mix_p side
xn emf_n port_n mix_n side
vrf emf 0 dc 0 ac 1

.control
ac lin 81 4.5e9 6.5e9
let v_port = (v(port_p) - v(port_n)) / 2
let v_rf = (v(xp.rf) - v(xn.rf)) / 2
let v_in = (v(xp.in) - v(xn.in)) / 2
let v_g = (v(xp.g) - v(xn.g)) / 2
let v_s = (v(xp.s) - v(xn.s)) / 2
let v_out = (v(xp.out) - v(xn.out)) / 2
let v_mix = (v(mix_p) - v(mix_n)) / 2
let i_g = (i(l.xp.lg) - i(l.xn.lg)) / 2
let i_s = (i(l.xp.ls) - i(l.xn.ls)) / 2
write model_ac.raw v_port v_rf v_in v_g v_s v_out v_mix i_g i_s
noise v(mix_p, mix_n) vrf lin 29 4.8e9 6.2e9
setplot noise1
write model_noise.raw inoise_spectrum onoise_spectrum
.endc
.end
