Drawn core
==========

moina_core is drawn by layout/draw_core.py, a short gdstk script that places
the kit's KLayout PCells and wires them by hand-written coordinates. The
script runs the PCells once through ``$PYTHON_EXE layout/pcells.py``, which
flattens each device variant into a plain cell of build/gds/moina_devices.gds,
and then writes build/gds/moina_core.gds. ``make gds`` runs it, and
``make layout_png`` draws doc/moina_core_layout.png from the GDS.

.. image:: moina_core_layout.png

Floorplan
---------

The core is 200 by 191.2 um (38,248 um2). The p side lies left of the centre
line and the n side right of it, and every strap of a p net has its mirror
image carrying the n net. From the bottom edge up:

- The input capacitors Cin sit in the bottom corners, with in_p and in_n on
  their TopMetal1 plates at the bottom edge. The bias row lies between them,
  with its Metal3 channel below it and the iref, en and dump_b pins at the
  bottom edge. Its first devices are the replica stack (xm1r, xm2r, xmns,
  xm2c), drawn with the same unit and orientation as M1 and M2, between
  dummies.
  xrcas and the replica source resistors (xrns, xrrep) lie along the row to
  their left. xm1r's source shares the channel track of its drain, on a
  span of its own left of the drain's. The PMOS devices lie under the
  channel in one well tied to vdd, except the vcas follower (xmpsh), which
  has a well of its own tied to vcas, 1.8 um of p-well away. The pull-up
  resistor xrpu lies along the row left of the shared well. The dump gate
  switch ends the rows, xmndump after xmnoffc and xmpdump after xmpm in the
  shared well.
- Two cascode stacks hold the input, cascode and dump pairs. Each stack is a
  row of M1 units with the rows of their M2 and M3 units right above it.
- The neutralization array sits above the upper stack, on the centre line.
- The load resistors stand above the stacks, and out_p and out_n leave at the
  top edge on Metal4. The two supply decoupling MIMs fill the top corners
  under the TopMetal2 vdd rail, each above its damping rppd. cvcas, cvb and
  csense sit beside the stacks, cdump sits above cvcas, and the gate bias
  resistors Rb run up beside the straps.

Cascode stacks
--------------

Every unit is a w=4u ng=2 device at a 2 um pitch. The drain strip of each M1
unit rises on Metal1 into the source bar of the M2 unit 2.66 um above it, so
d1 of a unit is a 0.5 um link and one bar between the two rows. The M2 units
are drawn with their gate strap above the fingers, and their drain is tapped
low on its strip by a via stack to Metal4. Nothing but d1 then lies between
the rows.

A row holds 13 units of each side, a single unit at each end and pairs of one
side between them. The lower stack reads P NN PP ... PP N from the left and
the upper stack the same with the sides swapped, so the two sides share one
centroid. Unit j and its mirror image always belong to opposite sides, which
keeps the halves mirror images and needs a count of 2 mod 4 a row. A dummy
with gate, source and drain on vss ends each row, and a substrate-tie stripe
runs under each M1 row.

The two units of a pair join their source bars and their d1 bars in the gap
between them, where the source tap and the d1 tap sit. Their gates join on a
Metal2 bridge and their drains on a Metal4 bridge, each with one stub at the
unit farther from the centre line. The M2 gates of a whole row share one
Metal2 line, which runs out to both vcas straps.

Dump pair
---------

The M3 units of the dump pair form a third row in each stack, 3.065 um above
the M2 row. Each M2 unit has an M3 unit of its own side right above it. The
source strips of the M2 unit run on up on Metal1 to a bar under the M3 unit,
and the middle strip of the M3 unit drops into that bar, so d1 gains about
1 um of strip per unit and no track. The M3 units are turned round against
the M2 units, with d1 on the middle diffusion, which the two fingers share.
This halves the junction area that the off dump pair adds to d1, and it was
worth 0.08 dB of NF at ff_hot.

Each M3 row holds one more unit at each end, above the M2 dummy, whose bar
runs on to the next column. The end units belong to the sides of their
neighbours, so each stack holds 14 units a side and the halves stay mirror
images. A dummy tied to the M2 dummy below ends the M3 row.

The outer strips of every M3 unit are tapped by a via stack to a 1 um Metal3
vdd track over the row, which a via stack ties to the TopMetal2 vdd drop on
the centre line. In the step each stack's track carries about 1.15 mA. The M3
gates of a row share one Metal2 line, which runs out to both vdump straps.
xmpdump and xmndump drive these straps through the bias channel, and cdump
ties the p strap to a TopMetal1 tab on its top plate.

Wiring
------

The stubs drop onto horizontal tracks, which run out to vertical Metal4
straps beside the rows. The first side of a stack takes the nearer g, s and
out tracks and the d1 track over the M1 units, and the other stack swaps
them, so each side's wiring adds up to the same length.

=====  =======  =======  ==================================================
Net    Layer    Width    Place
=====  =======  =======  ==================================================
g      Metal3   0.5 um   1.2 and 2.7 um below the M1 row
s      Metal3   1.3 um   4.6 and 7.9 um below the M1 row
d1     Metal3   0.3 um   one over the M1 units, one over the M2 units
vcas   Metal2   0.29 um  over the M2 gate straps
out    Metal3   1.3 um   3.4 and 6.0 um above the M3 row
vdd    Metal3   1.0 um   over the M3 drain taps
vdump  Metal2   0.29 um  over the M3 gate straps
=====  =======  =======  ==================================================

The straps run in this order from the centre out: d1 (0.5 um), out (2.6 um),
s (2.6 um), vcas (1.0 um), g (1.5 um) and vdump (1.0 um). Each is drawn over
the span of both sides. The vdump strap keeps 3 um from g, because at 1 um it
put 3.3 fF on g. The s and out nets carry 2.5 mA a side, half of it in each
stack, so their tracks and straps are sized at 1 mA/um. The d1 tracks only
join the units of a side and carry no current of their own, so they are thin,
and the d1 straps only join the two stacks. The d1 tracks of the two sides
run 2.5 um apart, one over each row of a stack.

Neutralization array
--------------------

The array is a ring of dummy units around four rows of three, in the order
P N N P, so both sides share one centroid. Every unit of a P row has g_p on
its TopMetal1 strip, and one bar a side joins the strips of its rows and runs
out to the g strap. The centre unit of a P row is an xcn_p with d1_n on its
Metal5 plate, on a Metal3 line to a Metal4 drop at x = 12 um that runs down to
the d1_n track of the upper stack. The two spares beside it join their plates
to the ring unit at the row end, which TopVia1 ties to the strip. N rows
mirror this with g_n, d1_p and a drop at x = -12 um. Both drops span the same
height. The ring rows are tied to vss on Metal1 down to the upper stack's tie
stripe.

LVS drops every unit whose two plates sit on one net. The four spares a side
and the ring units at the ends of the inner rows therefore pass as shorted
dummies, while a unit with a floating plate fails LVS.

Ports
-----

=========  ============  ==========================================
Port       Layer         Place
=========  ============  ==========================================
in_p in_n  TopMetal1     bottom edge, on the Cin top plates
s_p s_n    Metal4        bottom edge, the ends of the s straps
iref en    Metal4        bottom edge, below the bias row
dump_b
out_p      Metal4        top edge, the ends of the out straps
out_n
vdd        TopMetal2     the rail along the top
vss        Metal1        the tie ring
=========  ============  ==========================================

The probe nets g_p, g_n, d1_p, d1_n and vcas are labelled on their Metal4
straps, and sense and ncas on their Metal3 tracks in the bias channel.

Device table
------------

The sizes and counts sit in one table at the top of draw_core.py, so a change
of the schematic is followed by editing the table and running ``make gds``.

==============  ==================================================
Table entry     Schematic
==============  ==================================================
RF_UNITS m1     instances a side of xm1p_* and xm1n_*
RF_UNITS m2     instances a side of xm2p_* and xm2n_*, equal to m1
RF_UNITS m3     instances a side of xm3p_* and xm3n_*, m2 plus 2
FINGER_W        w/ng of every RF instance (also xm1r, xm2r, xmns, xm2c)
FINGERS         ng of every RF instance
GATE_L          l of every RF instance
CN_SIDE         w and l of xcn_* (units, spares and dummies)
CN_COUNT        units a side, xcn_p1..2 and xcn_n1..2
CN_SPARES       spares a side, xcn_p_spare1..4 and xcn_n_spare1..4
MIMS            w and l of xcin, xcvcas, xcvb, xcsense, xcdec and xcdump
RESISTORS       kind (rppd or rsil), w and l of xrb, xrl, xrlp, xrcas,
                xrdec, and of xrrep and xrns (rsrc)
BIAS_MOS        kind, w, l and ng of the other bias devices and of
                xmpdump and xmndump
==============  ==================================================

The array holds one unit at the centre of each inner row, so CN_COUNT must
equal half the number of inner rows, and the script stops otherwise. The
script also stops unless m3 is m2 plus 2.

Wiring capacitance
------------------

The table gives the capacitance on each p net of the pair, from Magic's
netlist of ``make extracted`` (build/extracted/moina_core.spice) with every
capacitor summed per pair of nets. The n nets agree within 2.5 fF. The
remainder on g_p is mostly 3.2 fF to in_p at the edge of the Cin plate.

.. list-table:: Capacitance a side in fF, p nets
   :header-rows: 1

   * - Net
     - Total
     - vss
     - vdd
     - vcas
     - vdump
     - g_p
     - s_p
     - d1_p
     - out_p
     - g_n
     - s_n
     - d1_n
     - out_n
   * - g_p
     - 81.4
     - 43.3
     - 0.6
     - 3.1
     - 1.6
     -
     - 9.2
     - 4.0
     - 1.1
     - 8.7
     - 3.2
     - 3.4
     - 0.0
   * - d1_p
     - 85.7
     - 11.2
     - 16.6
     - 7.9
     - 2.5
     - 4.0
     - 13.7
     -
     - 16.6
     - 3.5
     - 0.3
     - 7.4
     - 2.1
   * - s_p
     - 59.8
     - 20.0
     - 0.2
     - 2.8
     - 0.5
     - 9.2
     -
     - 13.7
     - 1.3
     - 3.0
     - 7.5
     - 0.3
     - 0.6
   * - out_p
     - 59.2
     - 19.8
     - 4.4
     - 2.8
     - 2.4
     - 1.1
     - 1.3
     - 16.6
     -
     - 0.0
     - 0.0
     - 2.2
     - 8.2

Most of what d1 couples to s, out and vdd sits inside the units, where the
PCell's strips run 0.35 um apart over the whole finger. The dump pair raised
d1_p from 59.5 to 85.7 fF. Of the 26 fF, 16.5 fF is vdd inside the M3 units,
and most of the rest is vss, vcas and vdump next to the short strips between
the M2 and M3 rows. The out nets gained 5 fF to vdd and vdump where their
stubs cross the M3 row.

On the extracted core (own netlist), with moina_step still a schematic, the
high-gain benches and the step bench (ac_step) give the figures below. NF at
tt misses its 3 dB row, and the off dump pair costs most of it. The core as
drawn before the dump pair gave 2.75 dB at tt and 3.54 dB at ff_hot with the
same moina_step, and the new core with its M3 units taken out of the netlist
gives 2.84 and 3.64 dB.

=================  ========  ========  ========
Figure             tt        ss_cold   ff_hot
=================  ========  ========  ========
S11, dB            -11.57    -11.70    -11.52
gain, dB           17.03     18.51     15.60
                   to 18.31  to 19.49  to 17.09
NF, dB             3.10      2.21      3.96
K_dm, least        10.72     9.58      12.31
K_cm, least        1.89      1.82      1.95
step gain, dB      11.10     12.65     9.79
                   to 12.78  to 14.01  to 11.66
=================  ========  ========  ========

RF pad
------

Each RF pin (rf_p, rf_n) is a pad of its own, drawn by layout/draw_pad.py
into build/gds/moina_pad.gds. The pad is a 60 um TopMetal2 octagon (across
flats) with dfpad over the whole plate and a passivation opening 2.1 um
inside the metal (Pas.c), which leaves a 55.8 um opening for one RF bond
wire. A 4 um TopMetal2 feed leaves the top flat and runs 40 um toward the
core. It stands for the run past the ESD diodes to the Cin plate, and the
diodes must keep 11.2 um from the opening (Pad.d1R).

Nothing is drawn under the plate. The kit's pad rules do not ask for
TopMetal1 and forbid TopVia2 under the opening (Pad.kR), and every lower
plate would only bring the pad closer to the substrate. The kit's bondpad
(80 um octagon, with rings from Metal3 to TopMetal1 under its TopMetal2
plate) carries five times the capacitance of ours, most of it in the lower
rings. Every fF at the pin sits in parallel with the core's input and must
be tuned out by the off-chip gate coil, so the small pad leaves the ESD
diodes as the largest load on the pin.

=====================  ====================================  ===========
Part                   Drawn                                 C, fF
=====================  ====================================  ===========
Kit bondpad            80 um octagon, Metal3 to TopMetal2    94.61
Pad plate              60 um octagon, TopMetal2              15.84
Feed                   4 by 40 um, TopMetal2                 3.01
ESD diodes, tt         diodevdd_2kv and diodevss_2kv         54.67
ESD diodes, ss_cold                                          52.02
ESD diodes, ff_hot                                           56.65
Pin, tt                pad, feed and ESD diodes              73.52
=====================  ====================================  ===========

``make pad`` draws the pad and prints these figures. It builds the kit's
bondpad with its default parameters through layout/pcells.py and extracts
both pads with Magic (the kit's magicrc, capacitance to substrate). The
feed is the whole pad less the plate alone. The ESD diodes are taken from an
ngspice .ac run at 5.5 GHz with the pin at its DC level of 0 V and vdd at
the corner's supply. spice/moina_inductors.spice carries the pad and feed
(18.85 fF) as cpad_p and cpad_n beside the diode instances.

The kit's KLayout DRC on moina_pad, main and maximal decks on one thread
with density rules off, reports no violations, the pad rules included::

   $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
       --path=build/gds/moina_pad.gds --topcell=moina_pad --mp=1 --no_density

Pas.c is only checked inside a seal ring, so the 2.1 um enclosure is drawn
to the rule but not checked on the pad alone.
