* moina core operating point: the current of each side with EN high

.include environment.spice
.include rf_source.spice

vrf emf 0 dc 0
ven en_drive 0 {vdd}

.control
op
let icore_ma = i(l.xdut.xind.lld_p) * 1000
print icore_ma
let icore_ma = i(l.xdut.xind.lld_n) * 1000
print icore_ma
.endc
