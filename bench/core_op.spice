* moina core operating point: the current of each side with EN high

.include environment.spice
.include rf_source.spice

vrf emf 0 dc 0
ven en_drive 0 {vdd}

* the M1 current of each side, taken in Ls
.control
op
let icore_p_ma = i(l.xdut.xind.xls_p.l_series) * 1000
let icore_n_ma = i(l.xdut.xind.xls_n.l_series) * 1000
let icore_ma = icore_p_ma
if icore_n_ma < icore_ma
  let icore_ma = icore_n_ma
end
print icore_p_ma icore_n_ma icore_ma
.endc
