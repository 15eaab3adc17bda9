* bond wire with skin-effect loss, l at 5.5 GHz, Q 20 there

* The loss of a bond wire and its return path grows about as sqrt(f) above a
* few hundred MHz. Four R||L sections with corners a factor of 5 apart
* (0.3, 1.5, 7.5 and 37.5 GHz) follow R = 0.05 + 2.26e-5 sqrt(f) ohm per nH
* within 3% from 0.5 to 20 GHz, and the resistance falls to that of the gold
* below them. Every element scales with l, so the corners and Q stay put.
* A loss that rises as sqrt(f) brings an internal inductance that falls with
* frequency, so l holds at 5.5 GHz, and the wire reads 1.07 l at 1 GHz and
* 1.37 l at DC.
* Q from an ac run of this subcircuit alone with l = 1 nH (ngspice 27 C):
* 6.63 at 0.5 GHz, 12.10 at 2 GHz, 19.99 at 5.5 GHz, 37.82 at 20 GHz.
.subckt bond_wire a b l=1n

* gold, 25 um across, about 1 mm a nH
r_dc a m0 {0.05*l/1e-9}

* loop inductance less the sections' share at 5.5 GHz
l_loop m0 m1 {0.960*l}

* skin-effect sections
r_skin1 m1 m2 {0.584*l/1e-9}
l_skin1 m1 m2 {0.310*l}
r_skin2 m2 m3 {0.531*l/1e-9}
l_skin2 m2 m3 {0.0564*l}
r_skin3 m3 m4 {1.52*l/1e-9}
l_skin3 m3 m4 {0.0322*l}
r_skin4 m4 b {3.36*l/1e-9}
l_skin4 m4 b {0.0143*l}
.ends bond_wire
