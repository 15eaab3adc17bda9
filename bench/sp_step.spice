* moina sp bench in the gain step: stability over 0.1 to 20 GHz, differential and common mode

.include environment.spice
.param step=1

ven en_drive 0 {vdd}

* Four 50 ohm ports, each AC-coupled so that no port moves the operating point.
* The input ports sit at the 100 ohm port before the off-chip gate coils, and
* the pads keep their DC path through the coils and a bias-tee choke.
vport_1 port_1 0 dc 0 ac 1 portnum 1 z0 50
cport_1 port_1 port_p 10n
lchoke_1 port_p 0 1m
vport_2 port_2 0 dc 0 ac 1 portnum 2 z0 50
cport_2 port_2 port_n 10n
lchoke_2 port_n 0 1m
vport_3 port_3 0 dc 0 ac 1 portnum 3 z0 50
cport_3 port_3 out_p 10n
vport_4 port_4 0 dc 0 ac 1 portnum 4 z0 50
cport_4 port_4 out_n 10n

.control
op
let isupply_sp_ma = i(vdd_meter) * 1000
print isupply_sp_ma

* supply wires as simulated, from each wire's loop inductance (0.96 of its l)
let wire_vdd_nh = @l.xbond_vdd.l_loop[inductance] / 0.96 * 1e9
let wire_vss_nh = @l.xbond_vss.l_loop[inductance] / 0.96 * 1e9
print wire_vdd_nh wire_vss_nh

sp lin 200 0.1e9 20e9
write sp.raw all
.endc
