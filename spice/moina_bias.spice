* moina_bias: replica bias, vcas generator and power-down

.subckt moina_bias iref en vb vcas sense ncas vdd vss

* EN inverter, minimum-length and about balanced
xmpinv enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmninv enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* vb switch, opens between the pin and vb with EN low
* It carries no DC current, because iref flows into xm2r's drain on the pin
* side. It stays wide so that the pin and vb act as one node in the replica loop.
xmnsw iref en vb vss sg13_lv_nmos w=10u l=0.13u ng=5
xmpsw iref enb vb vdd sg13_lv_pmos w=10u l=0.13u ng=5

* replica stack, 1:26 copies of M1 and M2 at the same vcas
* The same instance as the core devices, so the ratio holds with the finger
* and rfmode effects. iref sets 100 uA, 25 uA/um (vgs 0.63 V in the table).
* xm2r also switches the reference off, since vcas falls to vss with EN low.
xm1r rep vb rep_s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xm2r iref vcas rep vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1

* second replica stack, a copy of iref for the PMOS mirror
xmnc pg vcas nsrc vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
xmns nsrc vb nsrc_s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1

* replica source resistors, 62 ohm at tt with their contacts
* They copy half of the 12 mV by which the coils' DC resistance (4.75 ohm a
* side) lifts M1's sources. A full copy (124 ohm) ran the core at 2.73 mA a
* side at ss_cold, because M2's drain near vdd leaves M1 about 26 mV more Vds
* than xm1r.
xrrep rep_s vss vss rppd w=4u l=0.69u
xrns nsrc_s vss vss rppd w=4u l=0.69u

* PMOS mirror, 1 um long, so that its 100 uA moves by 3% from 1.08 to 1.32 V
xmpd pg pg vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xmpm sense pg vdd vdd sg13_lv_pmos w=40u l=1u ng=8

* vcas generator, a 1:26 copy of M2 above 0.27 V of rppd, closed by a loop
* xm2c takes the mirror's 100 uA only at the right vcas, and its drain drives
* xmpsh, a PMOS follower that sinks what xmpu brings into vcas. At ss_cold vcas
* sits about 30 mV below vdd, where no current source from vdd stays saturated.
* xmpu then leaves saturation and the loop still holds vcas.
xm2c sense vcas ncas vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 pre_layout=1
* 2.65 kohm, 0.27 V at 100 uA. M1 keeps about 0.30 V, because xm2c runs at a
* lower Vds than M2 and so at a higher Vgs.
xrcas ncas vss vss rppd w=1u l=10u
* wide to keep its Vsg low, in the shared N-well at vdd: with its bulk on vcas
* the loop's operating point failed to converge at ff_cold in some mismatch
* samples. xm2c then sits at the edge of saturation (Vds - Vdsat -0.06 to
* +0.06 V over the corners in the power bench), where the loop still holds vcas.
xmpsh vss sense vcas vdd sg13_lv_pmos w=20u l=0.13u ng=4
* pull-up, 38 uA at tt and 11 uA at ss_cold
xmpu vcas pg vdd vdd sg13_lv_pmos w=16u l=1u ng=4
* loop compensation, 1.0 pF, at least 68 degrees of phase margin
xcsense sense vss cap_cmim w=25.8u l=25.8u

* start-up
* With vcas at vss, xmnc holds the mirror off and nothing else pulls vcas up,
* so a long PMOS trickles about 15 uA into vcas while EN is high. In operation
* it carries a few uA, which xmpsh takes. At 2 um long it was too weak for the
* operating point to converge at ff_cold in two of ten mismatch samples.
xmpstart vcas enb vdd vdd sg13_lv_pmos w=1u l=1u ng=1

* power-down: bias nodes to vss, PMOS mirror off
xmnoffb vb enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmnoffc vcas enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmpoff pg en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* bias decoupling, 1.0 pF
xcvb vb vss cap_cmim w=25.8u l=25.8u

.ends moina_bias
