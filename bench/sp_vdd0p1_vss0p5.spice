* moina sp bench with vdd through 0.1 nH and vss through 0.5 nH

* ngspice keeps the last .param of a name, so these wires replace the
* environment's 1 nH ones, and the bench prints the values it simulated.
.include sp.spice
.param wire_vdd=0.1n wire_vss=0.5n
