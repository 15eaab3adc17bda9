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

The core is 200 by 194.2 um (38,840 um2). The p side lies left of the centre
line and the n side right of it, and every strap of a p net has its mirror
image carrying the n net. From the bottom edge up:

- The input capacitors Cin sit in the bottom corners, with in_p and in_n on
  their TopMetal1 plates at the bottom edge. The bias row lies between them,
  with its Metal3 channel below it and the iref and en pins at the bottom
  edge. Its first devices are the replica stack (xm1r, xm2r, xmns, xm2c),
  drawn with the same unit and orientation as M1 and M2, between dummies.
- The input pair is two rows of w=4u ng=2 units at a 2 um pitch. The p and n
  units alternate, and the second row starts with the other side, so the two
  rows form a checkerboard whose sides share one centroid. A dummy with gate,
  source and drain on vss ends each row.
- The neutralization array is a ring of dummy units around eight rows of
  two units, in the order P N N P N P P N (the Thue-Morse sequence), so both
  sides share one centroid and each meets the ring rows once. The xcn_p units
  of a P row have g_p on their TopMetal1 strip and d1_n below, and an N row
  mirrors this. The centre column holds the two spares and six shorted units,
  and the ring units at the ends of each inner row are shorted on the row's
  gate net, so every unit sees the same neighbours.
- The cascode pair is drawn like the input pair, with vcas on one gate track.
- The tank trim MIMs and the load resistors sit above the cascode pair, and
  out_p and out_n leave at the top edge on Metal4. The two supply decoupling
  MIMs fill the top corners under the TopMetal2 vdd rail, each above its
  damping rppd. cvcas and cvb sit beside the pairs, and the gate bias
  resistors Rb run up beside the straps.

Every row of transistors carries its own substrate-tie stripe, and a tie ring
with Metal1 to Metal3 over it runs round the core as vss.

Wiring
------

Each unit ends its drain, gate and source in Metal2 stubs, which drop onto
Metal3 tracks running along the row. The tracks run out to vertical Metal4
straps beside the rows, in this order from the centre out: out, d1, g, s and
vcas. Row 1 takes the tracks of the two sides in the opposite order to row 0,
so each side's stubs add up to the same length. The source tracks are 1.2 um
wide and the s straps 3 um, for the 2.3 mA of each side.

=========  ============  ==========================================
Port       Layer         Place
=========  ============  ==========================================
in_p in_n  TopMetal1     bottom edge, on the Cin top plates
s_p s_n    Metal4        bottom edge, the ends of the s straps
iref en    Metal4        bottom edge, below the bias row
out_p      Metal4        top edge, the ends of the out straps
out_n
vdd        TopMetal2     the rail along the top
vss        Metal1        the tie ring
=========  ============  ==========================================

Device table
------------

The sizes and counts sit in one table at the top of draw_core.py, so a change
of the schematic is followed by editing the table and running ``make gds``.

==============  ==================================================
Table entry     Schematic
==============  ==================================================
RF_UNITS m1     instances a side of xm1p_* and xm1n_*
RF_UNITS m2     instances a side of xm2p_* and xm2n_*
FINGER_W        w/ng of every RF instance (also xm1r, xm2r, xmns, xm2c)
FINGERS         ng of every RF instance
GATE_L          l of every RF instance
CN_SIDE         w and l of xcn_* (units, spares and dummies)
CN_COUNT        units a side, xcn_p1..8 and xcn_n1..8
MIMS            w and l of xcin, xct, xcvcas, xcvb and xcdec
RESISTORS       kind (rppd or rsil), w and l of xrb, xrl, xrcas, xrdec
BIAS_MOS        kind, w, l and ng of the other bias devices
==============  ==================================================

The straps move out with the longer of the two pairs. The array has CN_COUNT
rows of two units, and its centroids coincide exactly when CN_COUNT is a power
of two from four up.
