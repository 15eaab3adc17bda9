* moina power bench: supply power and core current with EN high

.include environment.spice
.include rf_source.spice

vrf emf 0 dc 0
ven en_drive 0 {vdd}

.option method=gear
.tran 0.1n 200n
.meas tran isupply_a avg par('-i(vsup)') from=100n to=200n
.meas tran iref_a avg i(vref_meter) from=100n to=200n
.meas tran power_mw param='(isupply_a + iref_a) * vdd * 1000'
.meas tran icore_p_a avg i(l.xdut.xind.lld_p) from=100n to=200n
.meas tran icore_n_a avg i(l.xdut.xind.lld_n) from=100n to=200n
.meas tran icore_p_ma param='icore_p_a * 1000'
.meas tran icore_n_ma param='icore_n_a * 1000'
