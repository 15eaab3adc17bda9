* moina ac bench in the RF bypass: match and gain over the band

.include environment.spice
.include rf_source.spice
.param byp=1

vrf emf 0 dc 0 ac 1
ven en_drive 0 {vdd}

.control
op
let isupply_ac_ma = i(vdd_meter) * 1000
print isupply_ac_ma
ac lin 141 4.8e9 6.2e9
let vin_d = v(port_p) - v(port_n)
let vout_d = v(mix_g_p) - v(mix_g_n)
write ac.raw vin_d vout_d
.endc
