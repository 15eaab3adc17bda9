* the kit's supply pads under names of the bench's own

* signoff takes every sg13g2_ instance in a deck for a standard cell and looks
* for it among the kit's standard-cell netlists, where the I/O pads are not.
* The benches therefore place the pads through these wrappers, which come in
* with the kit's I/O netlist through [spice] include, beside the decks.
* The clamp's RC resistor returns its body to sub!, the kit's global substrate
* node, which the environment ties to iovss.
.global sub!

.subckt supply_pad_vdd vss vdd iovss iovdd
xpad vss vdd iovss iovdd sg13g2_IOPadVdd
.ends supply_pad_vdd

.subckt supply_pad_vss vss vdd iovss iovdd
xpad vss vdd iovss iovdd sg13g2_IOPadVss
.ends supply_pad_vss
