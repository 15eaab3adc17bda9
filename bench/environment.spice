* moina bench environment: supplies, reference, enable and the mixer input

.include ../spice/moina.spice
.param vdd=1.2

xdut rf_p rf_n out_p out_n iref en step byp vdd vss moina

* board match: a shunt capacitor at the connector side and the gate coil,
* each coil with its RF bond wire, from the 100 ohm port (port_p, port_n) to
* the pads. The core's real part is about 40 ohm behind Cin, and the pad's
* shunt C can only lower it, so the step down from 50 ohm is made on the
* board. Coils Q 30 and capacitors Q 50 at 5.5 GHz, copper at 3900 ppm/K.
.param lg=3.35n cb=0.42p
llg_p port_p lg_p {lg}
rlg_p lg_p rf_p {6.2832*5.5e9*lg/30} tc1=3.9e-3
llg_n port_n lg_n {lg}
rlg_n lg_n rf_n {6.2832*5.5e9*lg/30} tc1=3.9e-3
ccb_p port_p cb_p {cb}
rcb_p cb_p 0 {1/(6.2832*5.5e9*cb*50)}
ccb_n port_n cb_n {cb}
rcb_n cb_n 0 {1/(6.2832*5.5e9*cb*50)}

* supply, moina alone on its own bond wires, 1 nH each
* The supply-network benches set wire_vdd and wire_vss again after this file.
* A bench that sets supply_ramp after this file gets every source of the vdd
* rail (vsup, vref_supply, iref_ideal, vmix, imix_bias) ramping from 0 over that time.
* ngspice picks the .if branches with the last value of the parameter.
.include bond_wire.spice
.param wire_vdd=1n wire_vss=1n
.param supply_ramp=0
.if (supply_ramp > 0)
vsup vdd_board 0 pwl(0 0 {supply_ramp} {vdd})
.else
vsup vdd_board 0 {vdd}
.endif
xbond_vdd vdd_board vdd_die bond_wire l={wire_vdd}
xbond_vss vss 0 bond_wire l={wire_vss}

* the kit's supply pads, with the RC rail clamp from vdd to iovss
* They sit on the die side of the wires, so their capacitance is in every
* bench. vdd_meter carries moina's own current, and vsup's less vdd_meter's
* is the clamp's leakage.
xpad_vdd vss vdd_die iovss iovdd supply_pad_vdd
xpad_vss vss vdd_die iovss iovdd supply_pad_vss
vdd_meter vdd_die vdd 0
vsubstrate sub! iovss 0

* the chip's I/O ring, 3.3 V on wires of its own
* The clamp returns to iovss, and the vss pad's diodes tie vss to iovss and
* iovdd, which completes the ESD path from the RF pads' diodes. The ring
* reaches the board apart from moina's wires, as it does on a chip.
vio iovdd_board 0 3.3
xbond_iovdd iovdd_board iovdd bond_wire l=1n
xbond_iovss iovss 0 bond_wire l=1n

* reference generator, a cascoded PMOS mirror from its own supply fed by 100 uA
* The generator has a supply source of its own, so that vdd_meter carries moina
* alone and vref_meter the reference branch that moina sinks. Wide devices at low
* overdrive hold 100 uA within 0.4% up to 0.79 V at the pin at every corner,
* against a pin range of 0.56 to 0.73 V. xrref_cas sets the mirror's Vds at
* about 0.22 V under the cascode gates.
* Under a supply ramp the 100 uA input ramps too, because the reference behind
* it has no current before its supply, and an ideal sink would pull the
* generator's nodes below ground.
.if (supply_ramp > 0)
vref_supply vdd_ref 0 pwl(0 0 {supply_ramp} {vdd})
iref_ideal ref_cas 0 pwl(0 0 {supply_ramp} 100u)
.else
vref_supply vdd_ref 0 {vdd}
iref_ideal ref_cas 0 100u
.endif
xmp_ref_in ref_drain ref_gate vdd_ref vdd_ref sg13_lv_pmos w=80u l=1u ng=16
xmp_ref_cas_in ref_gate ref_cas ref_drain vdd_ref sg13_lv_pmos w=160u l=0.5u ng=32
xrref_cas ref_gate ref_cas 0 rppd w=0.5u l=3u
vref_meter vdd_ref ref_src 0
xmp_ref_out ref_mid ref_gate ref_src vdd_ref sg13_lv_pmos w=80u l=1u ng=16
xmp_ref_cas_out iref ref_cas ref_mid vdd_ref sg13_lv_pmos w=160u l=0.5u ng=32

* enable, driven through 1 kohm; each bench sets ven
ren en_drive en 1k

* mode pins, each driven through 1 kohm, low (high gain) unless a bench sets
* step or byp to 1 after this file; a bench that sets mode_pwl to 1 drives
* step_drive and byp_drive with sources of its own
.param step=0 byp=0 mode_pwl=0
rstep step_drive step 1k
rbyp byp_drive byp 1k
.if (mode_pwl == 0)
vstep step_drive 0 {step*vdd}
vbyp byp_drive 0 {byp*vdd}
.endif

* mixer input on its own supply: coupling, bias and the RF pair into a static quad
* The bias diode sets 0.9 mA in each RF device, and the quad's gates sit at
* 1.2 V so that the RF pair keeps 0.45 V across it.
.if (supply_ramp > 0)
vmix vdd_mix 0 pwl(0 0 {supply_ramp} {vdd})
.else
vmix vdd_mix 0 {vdd}
.endif
xcc_p out_p mix_g_p cap_cmim w=25.8u l=25.8u
xcc_n out_n mix_g_n cap_cmim w=25.8u l=25.8u
xrmb_p mix_bias mix_g_p 0 rppd w=0.5u l=19.2u
xrmb_n mix_bias mix_g_n 0 rppd w=0.5u l=19.2u
* the bias current ramps with its supply, as the reference's input does
.if (supply_ramp > 0)
imix_bias vdd_mix mix_bias pwl(0 0 {supply_ramp} 100u)
.else
imix_bias vdd_mix mix_bias 100u
.endif
xmmix_bias mix_bias mix_bias 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
xmrf_p mix_s_p mix_g_p 0 0 sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xmrf_n mix_s_n mix_g_n 0 0 sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
vlo_p lo_p 0 1.2
vlo_n lo_n 0 1.2
xmq_1 mix_o_p lo_p mix_s_p 0 sg13_lv_nmos w=10u l=0.13u ng=5
xmq_2 mix_o_n lo_n mix_s_p 0 sg13_lv_nmos w=10u l=0.13u ng=5
xmq_3 mix_o_n lo_p mix_s_n 0 sg13_lv_nmos w=10u l=0.13u ng=5
xmq_4 mix_o_p lo_n mix_s_n 0 sg13_lv_nmos w=10u l=0.13u ng=5
xrml_p vdd_mix mix_o_p 0 rppd w=2u l=2u
xrml_n vdd_mix mix_o_n 0 rppd w=2u l=2u
