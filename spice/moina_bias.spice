* moina_bias: replica bias, vcas generator and power-down

.subckt moina_bias iref en vb vcas vdd vss

* EN inverter, minimum-length and about balanced
xmpinv enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmninv enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* iref switch, opens the reference path with EN low
* a transmission gate, since vb sits too high for an NMOS alone
xmnsw iref en vb vss sg13_lv_nmos w=10u l=0.13u ng=5
xmpsw iref enb vb vdd sg13_lv_pmos w=10u l=0.13u ng=5

* replica stack, 1:26 copies of M1 and M2 at the same vcas
* The same instance as the core devices, so the ratio holds with the finger
* and rfmode effects. iref sets 100 uA, 25 uA/um (vgs 0.63 V in the table).
xm1r rep vb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2r vb vcas rep vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1

* vcas generator: about 100 uA into a 1:26 copy of M2 above 0.3 V of rppd
* xmns copies M1r at a higher Vds, so it runs about 15% high, which moves
* vcas by 30 mV. The PMOS pair is long (0.5 um) for its output resistance.
* xmpm has only 0.23 V across it at 1.2 V and leaves saturation at 1.08 V,
* where vcas sags a little.
xmns pg vb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xmpd pg pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmpm vcas pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xm2c vcas vcas ncas vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
* 2.93 kohm, 0.30 V at 104 uA, which M1 keeps as its Vds
xrcas ncas vss vss rppd w=1u l=11u

* power-down: bias nodes to vss, PMOS mirror off
xmnoffb vb enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmnoffc vcas enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmpoff pg en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* bias decoupling, 1.0 pF
xcvb vb vss cap_cmim w=25.8u l=25.8u

.ends moina_bias
