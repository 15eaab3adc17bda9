* moina_bias: replica bias, vcas generator and power-down

.subckt moina_bias iref en vb vcas vdd vss

* EN inverter
xmpinv enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmninv enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* iref switch, opens the reference path with EN low
* a transmission gate, since vb sits too high for an NMOS alone
xmnsw iref en vb vss sg13_lv_nmos w=10u l=0.13u ng=5
xmpsw iref enb vb vdd sg13_lv_pmos w=10u l=0.13u ng=5

* replica stack, 1:24 copies of M1 (2 of 48) and M2 (1 of 24)
* the same instance as the core devices, so the ratio holds with finger and rfmode effects
xm1r rep vb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2r vb vcas rep vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1

* vcas generator: 100 uA into a 1:24 copy of M2 above 0.3 V of rppd
xmns pg vb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xmpd pg pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmpm vcas pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xm2c vcas vcas ncas vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xrcas ncas vss vss rppd w=1u l=11u

* power-down: bias nodes to vss, PMOS mirror off
xmnoffb vb enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmnoffc vcas enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmpoff pg en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* bias decoupling, 1.0 pF
xcvb vb vss cap_cmim w=25.8u l=25.8u

.ends moina_bias
