Design notes
============

These are the failures we met while designing moina, each with its cause and
the fix. Figures are from ``signoff sim`` at tt on the schematic unless a note
says otherwise.

Input match at the plan's sizes
-------------------------------

The first cut used the plan's values, 48 instances a side for M1 (Cgs about
250 fF), Ls 0.8 nH and Lg 2.4 nH. S11 was -8.7 dB, and the input impedance
was 51 ohm differential, half of what it should be. The cause is the kit's
gate-drain capacitance. The tables give Cgd as 0.3 of Cgg at L = 0.13 um, so
Cgd plus Cn, the shunt that neutralization leaves at each gate, is as large
as Cgs and cuts the real part of the input impedance to about a quarter of
wT Ls. We moved to 26 instances a side at 22 uA/um (fT 19 GHz instead of
13 GHz), 1.3 nH for Ls and 4.3 nH for Lg. S11 is now -14.6 dB with the match
centred near 5.5 GHz. The gate resistance is 2.60 ohm a side, 0.1 ohm over
the plan's 2.5 ohm budget, and we kept it because NF is 2.59 dB.

iref switch
-----------

An NMOS alone in the iref path dropped 0.27 V, because vb sits at 0.63 V and
left it only 0.57 V of gate drive. The reference mirror then ran out of
headroom and gave 90 uA. The switch is now a transmission gate.

Common-mode stability
---------------------

K of the common-mode two-port was 0.87 at 1.3 GHz. The two 1 nH bond wires
and the 10 pF of supply decoupling ring there, and the pseudo-differential
core has as much common-mode gain as differential gain. The damping rppd in
series with each 5 pF device went from about 10 ohm to 29 ohm, so the pair
gives about 14 ohm, close to sqrt(2 nH / 10 pF). K_cm is now 1.12 at its
lowest, at 20 GHz.

Reference generator on the wrong supply
---------------------------------------

The first function bench read 100 uA with EN low. The bench's reference
diode was fed from the same source as moina, so its 100 uA was counted as
moina's. The reference generator now has a supply source of its own, and
only its output branch (vref_meter) is counted. With EN low the draw is
3.0 nA at tt.

Mixer RF pair near triode
-------------------------

With the quad's gates at 1.0 V, the mixer's RF pair kept only 0.30 V across
it and ran at 0.82 mA instead of about 1 mA, so moina saw a load that no real
mixer would present. The quad's gates now sit at 1.2 V, which leaves the RF
pair 0.45 V and 0.90 mA. The gain at tt moved by 0.01 dB.

Noise analysis with one point
-----------------------------

A .noise run with one frequency point makes no integrated plot (noise2), and
the measurement reads both. The noise bench sweeps three points from 5.49 to
5.51 GHz and takes the one at 5.5 GHz.

Cgd in the device tables
------------------------

Taking Cgd as -Im(Id/Vg)/w gives the transcapacitance Cdg, which reads 1.6 to
2 times the Miller capacitance in saturation. The tables take Cgd from the
gate current with the drain driven.

Two-tone IIP3 and the time step
-------------------------------

The first iip3 runs gave +1.8 dBm at reltol 1e-5 and -2.3 dBm at 1e-6, and
-2.0 dBm at a 2 ps step against +1.7 dBm at 1 ps. The time steps were not
even. The truncation-error control cut about half of them, by amounts that
follow the signal, and that sampling made IM3 products of its own at about
-56 dBc, 8 dB above the circuit's. With trtol=50 every step stays at the 2 ps
maximum, and the figure settles. At tt it is +1.72 dBm, and 1 ps, 2 ps,
reltol 1e-5 and reltol 1e-6 agree within 0.05 dB (IM3 at -63.4 dBc with
-30 dBm tones). The run takes about 3 minutes a corner.

On the own extracted netlist of the drawn core the same run took 24 minutes
of CPU at tt while seven other runs shared the machine, since Magic's
netlist has each two-finger device as two one-finger devices, with the
dummies, and 180 wiring capacitors. Five corners of that in parallel would
have left little of CI's 30 minutes. A 4 ps step gave +2.17 dBm against
+2.20 dBm at 2 ps on the schematic and +2.37 dBm against +2.33 dBm on the
own extracted netlist (iip3 bench at tt), in 416 s of CPU on an idle
machine, and the two steps agree within 0.09 dB at the four other corners
on the own extracted netlist (ss_cold +1.52 against +1.60 dBm), so the bench
now steps at 4 ps.

That check was not repeated after the dump pair and moina_step went in, and
on the present core 4 ps with gear's formula no longer converges. At ss_cold
the two-tone deck gave -2.73 dBm at 4 ps and +1.19 dBm at 2 ps, and the
compression deck's cubic +0.68 and +1.11 dBm. The time_step bench now runs
both decks at their own maximum step and at half of it at ss_cold, and two
rows of our own (two_tone_time_step and compression_time_step) hold each
change within 0.1 dB. With gear at 4 ps it printed 3.92 and 0.43 dB, and
both rows failed.

Trial copies of the two-tone deck at each corner (own extracted netlist,
one ngspice run each, only the method and the maximum step changed) gave
the transistors' IIP3 in dBm below. The gear 4 ps column is the model
bench's figure from CI (at ss_cold also from signoff sim), and ss_hot was
not rerun there.

=======  ==========  ==========  ==========  ==========  ==========
Corner   gear 4 ps   gear 2 ps   gear 1 ps   trap 4 ps   trap 2 ps
=======  ==========  ==========  ==========  ==========  ==========
tt       +0.83       +2.403      +2.407      +2.398      +2.406
ss_cold  -2.729      +1.186      +1.200      +1.180      +1.199
ss_hot   not rerun   +2.478      +2.475      +2.473      +2.474
ff_cold  -1.61       +2.273      +2.280      +2.267      +2.280
ff_hot   +3.58       +3.552      +3.549      +3.547      +3.548
=======  ==========  ==========  ==========  ==========  ==========

Gear's second-order formula damps what it integrates, and more at larger
steps, while the trapezoidal rule does not. Trapezoidal steps at 4 ps come
within 0.02 dB of every smaller step at the five corners, in half the time
of gear at 2 ps (545 s of CPU at tt against 1085 s, and 2109 s for gear at
1 ps, with up to eight runs on the machine). The two-tone decks of high gain
and of the step (iip3 and iip3_step) now use them. In the step at tt, 4 and
2 ps give +5.134 and +5.125 dBm, where gear at 4 ps gave +5.235 dBm.

The cubic's IIP3 in dBm from trial copies of the compression deck, all with
gear:

=======  ==========  ==========  ==========  ==========
Corner   4 ps        2 ps        1 ps        0.5 ps
=======  ==========  ==========  ==========  ==========
tt       +1.174      +1.547      +1.582      +1.587
ss_cold  +0.682      +1.111      +1.229      +1.233
ss_hot   +1.997      +2.319      +2.318      +2.318
ff_cold  +0.762      +0.515      +0.582      +0.587
ff_hot   +1.431      +1.641      +1.656      +1.661
=======  ==========  ==========  ==========  ==========

Trapezoidal steps stopped the compression deck at ss_cold on a too small
time step (8.9 ns, node iovdd), so it keeps gear and now steps at 1 ps,
where halving moves the cubic by 0.006 dB at most. Its run time grows far
less than the number of steps (421 s of CPU at 4 ps and 524 s at 1 ps at
ss_cold, 252 s and 506 s at ss_hot).
reltol 1e-5 in place of 1e-4 moves the cubic at ss_cold by 0.035 dB at 1 ps.
The time_step bench at ss_cold then prints 0.019 dB for the two-tone deck
and 0.003 dB for the compression deck. It took 24 minutes of wall time
there with other runs on the machine, most of it the two-tone run at 2 ps.

In the first CI run with these steps the model bench at ss_hot overran
signoff's 30-minute time-out. The two-tone deck takes about 25 minutes of
CPU there (1510 s with trapezoidal steps at 4 ps, against 545 s at tt).
Short runs of 4 ns show the same time points and Newton iterations at tt and
at ss_hot, but 2.7 times the CPU time for each. The cost appears only with
both MOS libraries at ss and the die at 85 C: ss at 27 C, or either library
at tt at 85 C, runs about as fast as tt at 85 C. We did not find which
device evaluation slows down. The model and time_step benches now allow 60
minutes a run.

Gain spread over the corners
----------------------------

The first landing ran from 13.99 dB (ff_hot, lowest in the band) to 20.31 dB
(ss_cold, highest in the band), and the crossings from 13.6 to 20.7 dB. Three
causes added up. The tank was too sharp (loaded Q about 4.9, 2.0 dB of ripple
at tt). Its 370 fF trim MIM moved the peak from 5.41 to 5.72 GHz with the MIM
corner. Ld's loss rose by 3800 ppm/K beside an rppd load of +170 ppm/K, which
cost 2 dB from cold to hot. We took three steps, each run with the ac bench at
the five corners and the four crossings (schematic):

1. Ld of 3.5 nH with a 40 fF trim and a load of rsil and rppd in series.
   rsil's +3100 ppm/K against Ld's loss holds the tank resistance over
   temperature, and the larger Ld lowers the loaded Q to about 2.6. The span
   fell to 15.95 to 19.60 dB (3.65 dB). What was left was the passive corner,
   0.7 dB from the load resistors and 0.5 dB from the MIM corner, both in the
   same direction.
2. The MIM part came mostly from the neutralization capacitors. Full
   neutralization moves the gain by about 0.5 dB for each unit of 7 fF, so
   the MIM corner acts on the gain through Cn. With six units instead of
   eight (three quarters of Cgd) and Lg retuned to 4.6 nH, the span fell to
   3.0 dB. The trim MIM went too, which left the tank's capacitance to the
   devices and the coil.
3. With the estimated gate-drain coupling and feed resistance in place, the
   gain sank by 0.4 dB and the load rose to 490 ohm to re-centre it.

The span is now 15.86 dB (ss_hot_bcs) to 19.07 dB (ff_cold_wcs) over the
corners and crossings on the schematic, with the tt band at 17.51 to
18.06 dB. After the core was drawn and centred again on its extracted
netlist (Input match on the extracted core), the ac bench gives 16.36 dB
(ff_hot) to 19.21 dB (ss_cold) over the corners and 16.33 dB (ss_hot_bcs)
to 18.97 dB (ff_cold_wcs) over the crossings, on the own extracted netlist.

The coil model's shunt resistor
-------------------------------

The coil model shunts a share of the inductance with a resistor, so that the
loss grows with frequency. In the first try that resistor got TopMetal2's
+3800 ppm/K like the series ones, and the gain then rose when hot. The loss it
stands for is close to (w L)^2 / R, so it falls as R rises. Its coefficients
are now those of 1 / (1 + 3800 ppm/K dT) to second order, and the loss at
5.5 GHz follows the metal in both directions.

RF pads and the input match
---------------------------

The pads are now in the macro's surroundings: 42 fF of pad plate and feed and
the kit's 2 kV ESD diodes (55 fF at 0 V) at rf_p and rf_n. With them, S11 at
tt went from -14.4 to -11.4 dB. We first put the pad on the core's side of
Lg, where it shunts a node of about 150 ohm and took S11 to -2.9 dB. An L
section of series Lg and shunt pad needs a core of more than 50 ohm there,
and the neutralized input gives about 39 ohm. The architecture puts the pads
at the macro's pins with the gate inductors between pad and core, so the pad
now sits there, and Lg of 4.6 nH turns the core's 44 ohm into 50 ohm with the
pad's shunt C. S11 is -14.7 dB at tt and -12.6 dB at ss_cold.

Common-mode K with the larger tank
----------------------------------

With Ld at 3.2 nH and the pads in, K of the common-mode two-port fell to 1.00
at 1.7 GHz (ff_cold), from the bond wires and the supply decoupling. The
damping rppd of each 5 pF device went from 29 ohm to about 52 ohm. At 70 ohm
the dip moved to 4 to 5 GHz at 0.96 (ss_cold), so 52 ohm is close to the best.
K_cm is now 1.096 at its lowest (ss_cold).

Core current under the replica ratio
------------------------------------

The core carried 88 uA an instance where the replica carried 97 uA, so each
side drew 2.28 mA rather than 2.52 mA. The lumped Ls had its whole 5.5 GHz
loss (4.49 ohm) in series, which also acts at DC and lifted the sources of M1
19 mV above the replica's. Each coil now has a DC resistance of its own (the
TopMetal2 trace, 0.99 ohm for Ls) and carries the rest of its loss in a
resistor across part of its inductance, which passes no DC. The power bench
prints the ratio of the core current a side to 26 times the reference, 0.969
at tt and 0.958 to 0.980 over the other corners, with 2.52 mA a side at tt.

The replica is one instance, so its mismatch sets the whole core current.
Over the ten fixed-seed mismatch samples at tt the supply current spreads
from 4.96 to 5.87 mA (ac bench, schematic with estimated wire loads), while
the gain moves only from 17.33 to 17.89 dB at its lowest and 17.86 to
18.61 dB at its highest. Power stays under its 8 mW limit in the highest
sample (7.2 mW), so we kept one replica instance.

vcas generator in triode
------------------------

vcas came from a PMOS current source into a diode-connected copy of M2 over
0.3 V of rppd. The source had 0.23 V across it at tt against a Vdsat of
0.24 V, and at ss_cold (1.08 V) it carried 77 uA instead of 102 uA, so vcas
followed vdd at 0.61 V/V and M1 kept 53 mV above its Vdsat. vcas is now held
by a loop. A copy of M2 over 0.27 V of rppd (xm2c) takes the mirror's 100 uA
only at the right vcas, and its drain drives a PMOS follower (xmpsh) that
sinks what a weak pull-up brings into vcas. Near vdd no PMOS source stays
saturated at ss_cold, and the loop does not need it to. The power bench now
prints Vds - Vdsat of M1 (85 to 118 mV over the corners), M2 (0.54 to 0.83 V)
and the follower (0.65 to 0.93 V). xm2c itself sits at the edge of
saturation (-0.06 to +0.06 V), where it still compares currents.

The reference switch moved out of the DC path. iref now flows into the
drain of the replica's cascode device (xm2r), and the transmission gate only
joins the pin to vb, so it drops nothing. The pin sits at 0.56 V (ff_hot) to
0.73 V (ss_cold).

Operating point of the vcas loop
--------------------------------

With the follower's bulk on its own source (vcas, in a well of its own) the
operating point failed at ff_cold in the ac bench. Gmin and source stepping
both failed, and the transient start-up step stopped on a too small time
step. With the bulk at vdd the point converged, and a start-up PMOS of 1 um
instead of 2 um length was needed for two of the ten mismatch samples at
ff_cold in the sp bench. One sample (6 of 10, sp bench, ff_cold) still fails
to converge. The mismatch rows run at tt, where every sample converges, so
no row misses, but a user who runs mismatch at ff_cold can meet it.

Bench reference out of saturation
---------------------------------

The bench's reference mirror left saturation at ss_cold and gave 89.8 uA,
because the pin sat at 0.80 V. The bench now has a cascoded PMOS mirror of
wide devices at low overdrive, which gives 100 uA within 0.4% up to 0.79 V
at the pin at every corner.

Own extracted netlist
---------------------

Magic's netlist of the drawn core gives every MOS device ``pre_layout=0``.
That setting leaves out the kit's estimate of the contact-to-gate and
Metal1-to-gate capacitance inside the device, on the understanding that an
extractor adds it back, and Magic's rules for this kit add back little of it
(about 0.09 fF on a 4 um two-finger device against 0.74 fF of Cgd). So we
sign off on a netlist of our own: Magic's, with ``pre_layout=1`` on every MOS
device and nothing else changed. ``make extracted`` writes it as
build/extracted/moina_core_own.spice, and both configurations name it in
their ``extracted`` key.

Note that ``signoff extract`` on a configuration whose cell has an
``extracted`` key hands back that netlist instead of extracting the GDS, so
the own netlist would be built from itself and never follow the layout. The
key therefore reads ``$own``, and ``make extracted`` runs the extraction with
``-D own=``, which clears it.

Wiring load of the drawn core
-----------------------------

The schematic carried 15 fF of estimated wiring on each gate node. The drawn
core carries 122 fF on g_p: 46 fF to vss, 22 fF to g_n, 12 fF to s_p and
30 fF to the two d1 nodes. About 10 fF of the vss part is the Metal5 bottom
plate of Cin, which sits on g. The drains fare the same way, with 134 fF on
d1_p, of which 32 fF couples to d1_n. The cross-side coupling comes from the
checkerboard, where the tracks of both sides run side by side along each row,
and from the neutralization rows of the two sides lying next to each other.

The first drawing had tracks 0.25 to 0.5 um apart and two source taps a unit
beside the gate stub. Spreading the tracks to 1 um and moving each unit's
source tap to its outer side took g_p to s_p from 21 fF to 12 fF and d1_p to
d1_n from 50 fF to 30 fF, and S11 at tt from -2.8 dB to -3.6 dB.

The neutralization array then had four rows of four, P N N P, and only the P
rows met the ring of dummies. That left g_p 10 fF heavier than g_n (102 fF
against 94 fF) and d1_n 5 fF heavier than d1_p. The rows now run P N N P N P
P N with two units each, so both sides meet the ring once and the two gate
nodes agree within 0.6 fF. The price is three more boundaries between P and N
rows, which raised g_p to g_n from 13 fF to 22 fF and S11 at tt from -3.6 dB
to -2.6 dB. We kept the balance, because a load can be tuned out on both
sides alike and an imbalance cannot.

With the own netlist, the ac bench at tt gives S11 -2.6 dB and a gain of 7.9
to 14.2 dB over the band, and the noise bench NF 5.35 dB, against -11.9 dB,
15.2 to 18.2 dB and 2.50 dB on the schematic without wire estimates. Taking
the gate-node capacitance out of the netlist alone brought S11 back to
-13.1 dB and the gain to 15.6 to 17.5 dB (on the drawing before the last
change), so the input network has to be centred again on the extracted loads.
Turning Cin over, with its top plate on g, would move its bottom-plate
capacitance to the input side.

Input match on the extracted core
---------------------------------

On the first drawing that followed the schematic, with the coils and Cn
that the schematic was centred on (Lg 4.6 nH, Ls 1.3 nH, six Cn units a
side), the ac bench at tt gave S11 -5.2 dB and a gain of 13.6 to 17.1 dB on
the own extracted netlist. The input impedance at 5.5 GHz was 88 + 89j ohm.
The gate wiring, about 90 fF a side, does the job of 0.9 nH of Lg, and Lg
alone brought the reactance back but left the real part near 60 ohm, so
S11 stayed near -12 dB at best over a grid of Lg and Ls. More neutralization
lowers the real part, because the over-neutralized Miller term subtracts a
conductance at the gate. With two units a side instead of six the real part
came back to about 100 ohm, and Lg 3.7 nH with Ls 1.25 nH gave S11 -16.9 dB
at tt (ac bench, own extracted netlist of that drawing). The four units
taken out stay in the array as spares with both plates on the gate, so a
later trim moves one unit without changing the array's neighbours.

Ld then sets the gain level, about 1.2 dB for 0.3 nH, and 3.05 nH centred
the window between ff_hot and ss_cold on that drawing. On the restacked
drawing (Noise of the cascode node) the same search over a grid of Lg, Ls
and Ld, each point judged by its worst corner, gave Lg 3.7 nH, Ls 1.2 nH and
Ld 2.85 nH, with S11 -16.1 dB at its worst (ss_hot).

Common-mode K and the shared vss bond wire
------------------------------------------

With the match centred, K of the common-mode two-port fell to 0.92 at
3.4 GHz (sp bench, ss_cold, own extracted netlist). Making the vss bond wire
ideal in a trial copy of the bench raised it to 1.86, and making the vdd
wire ideal lowered it to 0.30. So the shared vss wire, which carries the
common-mode signal current of both the input and the output ports, is the
feedback path. A larger Ls (1.55 nH) brought K_cm to 1.03 but cost 0.3 dB of
NF at ff_hot, and the damping of the supply decoupling only moved the dip
(26 ohm a branch put it at 1.8 GHz, 37 ohm gave 0.96 at 2.3 GHz). A tail coil
of 0.4 nH where both Ls meet adds common-mode degeneration alone, since no
differential current flows in it. It gave K_cm 1.09 at its lowest over the
five corners and left NF within 0.02 dB.

Noise of the cascode node
-------------------------

On the extracted core NF at tt rose from 2.6 dB (schematic with estimates)
to 3.0 dB or more, and the hot corners came within 0.2 dB of the 4 dB limit.
The noise bench's contributors, summed by device on the own netlist, gave
the cascode pair M2 34% of the output noise at tt, against 20% on the
schematic. M2's noise grows with the capacitance on d1, and the drawing put
about 105 fF of wiring there, 26 fF of it to the other side's d1. Scaling
the d1 wiring to 30% in a trial copy of the netlist took 0.37 dB off NF, and
the same for the source nodes 0.22 dB, while halving the gate wiring moved
NF by less than 0.1 dB. So the drawing stacks each M2 unit over its M1 unit
and keeps the d1 tracks of the two sides apart.

The restacked drawing (doc/layout.rst, Cascode stacks) carries 59.5 fF on
d1_p, 16.4 fF of it to out_p and 6.3 fF to d1_n, against about 105 fF
before, and 58.7 fF on s_p. With Ls at 1.2 nH and Ld at 2.85 nH the noise
bench gives NF 2.65 dB at tt and 3.39 dB at ff_hot, its worst corner (own
extracted netlist), the same as the schematic with its estimates.

Fitting the small-signal model
------------------------------

The first fit took S11 and the gain of the whole circuit over 3 to 8.5 GHz
and adjusted every element of the model at once. It ran to values with no
meaning (Cgs 15 aF, Ls 5e-19 H, fT 150 THz) and still matched S11 within
0.9 dB, because the loss in series with the gate and wT Ls both add a real
part that does not change with frequency, and the tank resistance and the
transconductance both set the level of the gain. The model bench now saves
the voltage at the pin, the core's input, the gate, the source, the drain
and the mixer gate, and the currents in the gate and degeneration coils, and
fits each block from its own terminals: a linear least-squares fit where the
block is linear in its values, and a search over one value where it is not
(the gate shunt, the delay of the transconductance and the cascode pole).
The test network in tests/cases/model_network.sp, built from the model's own
elements, comes back within 1e-4 of every value it was built with.

The fitted gate resistance goes to its bound of zero, and the
transconductance needs a delay instead (11 ps at tt, 22 degrees at 5.5 GHz).
Without the delay the source voltage over the gate current had a negative
reactance, where a lossy coil and a plain g_m give a positive one. The kit's
rfmode=1 device has its gate resistance inside a network with non-quasi-static
charge, and at the terminals it shows as a delay of the drain current rather
than as a resistor in series with Cgs.

One channel noise factor alone fitted the noise figure to 0.34 dB, with a
slope across the band twice the simulated one. A second term, white noise
current at the drain (the cascode, the mixer's input and the bias), brings
the fit within 0.01 dB. The fit then gives gamma about 0.13, far under the
device's channel noise factor, because the two terms have almost the same
shape over 4.8 to 6.2 GHz and the fit shares the noise between them. They
are fitted numbers, and the model's NF rests on their sum.

With the gate coils off chip, the half circuit runs from the port node
through Lg and its loss to the pad, then through the 2 ohm feed to Cin. The
bench saves the port and pad voltages and the current in the bench's own
llg_p and llg_n (the port's current until the board capacitor came in, see
The board capacitor in the model). We meant to take the pad
from the difference between the coil current and the feed's, but ngspice
gives no branch current of a resistor or capacitor in .ac (with
``.options savecurrents`` the vectors are there and empty), and the
top-level coil's current is ``i(llg_p)``, not ``i(l.llg_p)``. So the pad
and Cin are fitted together from the voltage across Cin, whose current is
the coil current less s c_pad v_rf, and the feed then follows from that
current. The test network recovers every element within 1%, and a pad
twice as large moves c_pad alone. On the own extracted netlist
(``signoff sim signoff/moina.toml model_small_signal``) the fit gives
c_pad 99.0 fF and r_feed 2.02 ohm at tt, with residuals of 0.09 dB in
gain, 0.24 dB in S11 and 0.001 dB in NF, and 0.14, 0.20 and 0.009 dB at
ff_hot.

The model bench measures the transistors' IIP3 from its own two-tone run
and prints it before any fit, because the IIP3 row reads that figure.
signoff takes a command's non-zero exit as a failed run, as it does an
ngspice error in a deck, so a fit that fails is reported on stderr and
leaves its own figures out, which fails the model's rows, while the bench
exits 0 as long as every simulation ran. The
two-tone transient now runs once a corner in CI, as the iip3 bench is gone.

The cubic and the compression sweep
------------------------------------

The first cubic was a straight line through the gain against A^2 at -20,
-12, -8 and -5 dBm (compression bench, tt, own extracted netlist). Its IIP3
was +4.02 dBm against +2.37 dBm from the transistors' two-tone, 1.65 dB apart,
and model_iip3 missed at tt. The compression at the top levels is softer
than a cubic's. Taking a3 from -30 dBm and one higher level in separate runs
gave IIP3 +2.41, +2.19, +2.55, +3.12 and +3.71 dBm as that level rose from
-20 to -6 dBm. The fit now takes a fifth-order term beside a1 and a3 and
then leaves it out of the model, so a3 is the small-signal coefficient that
sets IM3. With six levels from -20 to -5 dBm the model gives +2.86 dBm at tt
(0.50 dB from the transistors) and +3.43 dBm at ff_hot (0.22 dB).

Each level first ran as a transient of its own from the operating point.
Every run repeated the operating point, which needs gmin stepping here, and
a level took one to two minutes of CPU. The sweep is now one transient whose
tone rises in steps at zeros of the tone. After a step the gain settles
within 0.003 dB in 0.75 ns, so each 2 ns step is measured over its last five
periods.

An 8 ps step in the two-tone bench gave IIP3 -4.43 dBm at tt against
+2.37 dBm at 4 ps (own extracted netlist), so every two-tone run keeps 4 ps.

The model bench runs the iip3 bench's own deck for the transistors' two-tone,
so CI runs that 4 ps transient ten times. Its settling time went from 10 ns
to 3 ns, which moved IIP3 by 0.01 dB at tt and by 0.14 dB at ss_cold
(+1.52 to +1.38 dBm, own extracted netlist). The compression sweep runs at
reltol 1e-4, where it takes 5553 time points at tt against 11414 at 1e-5, and
the model's IIP3 moves from +2.86 to +2.96 dBm. The model bench starts its
three decks at once, so its wall time is that of the two-tone run.

CI time with the model bench
----------------------------

With the model bench at five corners the whole CI run took 1822 s on a fresh
clone, 22 s over its 30-minute aim, of which 1682 s was the spec check of
signoff/moina.toml (part of the time other simulations shared the machine).
The 4 ps two-tone transient runs ten times, once in the iip3 bench and once
in the model bench at each corner, and makes most of the CPU time. Larger
steps are no way out (8 ps gave IIP3 6.8 dB wrong), KLU stopped the
transient at its first step on an ESD diode, and raising the transient
iteration limit took no time point out of the compression sweep.

The two-tone deck at tt (the deck the model bench writes, run alone in
ngspice, five variants side by side with up to three other runs on the
8 cores) was then timed against its IIP3,
+2.378 dBm as it stands at 619 s of CPU:

- reltol 1e-4 instead of 1e-5: 577 s, +2.388 dBm;
- 5 ps steps: 599 s, +2.382 dBm;
- both: 492 s, +2.435 dBm;
- reltol 1e-4 and 6 ps: 425 s, +2.500 dBm.

The accurate settings save 3 to 7% of the run, and the cheaper ones move the
IIP3 row up by 0.06 to 0.12 dB, towards the optimistic side, so the deck was
left as it is.

Starting the longest benches first (model, iip3, function) did not help.
On a fresh clone, with nothing else of ours on the machine, the spec check
took 2017 s in that order and 1969 s in the old one, run one after the
other the same day (the earlier 1682 s was on another day, with other
simulations sharing the machine, so the machine's own speed moves these
figures by more than the order does). In either order the model bench's
three decks a corner and the other benches together keep more ngspice runs
than cores busy for most of the check, so the order only moves which runs
end last. The old order, short benches first and the model bench last, was
kept. The same benches at the five corners took 15,316 s of CPU in
``make datasheet``, more than 30 minutes of the 8 cores, so the aim stays
missed while the two-tone runs twice at every corner.

Input match with the gate coil off chip
---------------------------------------

An on-chip coil has Q 10, so a gate coil of Q 30 can only be off chip, and
the pad and its ESD diodes then sit between Lg and the core. This replaces
the arrangement of RF pads and the input match above. With the old 42 fF pad
on the core's side and Lg alone re-tuned, S11 at tt was -3.8 dB at best
(Lg 3.7 nH, ac bench, own extracted netlist).

To see why, we measured the core's impedance behind Cin at the pad in a
trial copy of the ac bench: 40.1 - 118.6j ohm at 5.5 GHz at tt. A shunt
capacitance across a series R - jX branch can only lower its real part, so
with the pad (73.5 fF with its diodes at tt, ``make pad``) in parallel the
core looks like less than 40 ohm, and a series coil from a 50 ohm port
cannot match it. We then tried to raise the core's real part above 50 ohm:

- Ls from 0.6 to 2.4 nH gave 27 to 43 ohm, highest near 1.6 to 2.0 nH, and
  the branch grew more capacitive with Ls.
- Cn of one unit a side gave 43.2 ohm, none 46.5 ohm and three 37 ohm.
- M1 cut to 36 or 28 of its 52 fingers gave 37 to 42 ohm.
- Only taking the gate wiring's capacitance to vss out of the netlist gave
  55 ohm, which a drawn core cannot do.

With Lg and Cin alone the best was -10.2 dB at tt, with Cin made very large.
The step down from 50 ohm is therefore made on the board, where a shunt
capacitor on the connector's side of Lg turns the port into less than 40
ohm, and Lg then resonates out the rest. Lg 3.42 nH with Cb 0.46 pF gave
S11 of -13.1 to -13.9 dB, but the gain tilted across the band (the transfer
from the port to the pad falls 4.3 dB from 5.15 to 5.85 GHz, while the core
rises 2 dB), and the lowest gain was 14.77 dB at ff_hot. Lg 3.35 nH with
Cb 0.34 pF kept the gain inside 15.17 (ff_hot) to 19.83 dB (ss_cold) but gave
14.99 dB at the ff_hot_low crossing.

The tank then went above the band, so that its rise offsets the match's
fall: Ld from 2.85 to 2.6 nH and the load from 490 to 980 ohm (a 0.5 by
55 um rsil and the rppd beside it). Judged at the nine corners and crossings
together, Lg 3.4 nH with Cb 0.42 pF centred the gain window.

The board capacitor in the model
--------------------------------

When the step down from 50 ohm moved to the board, the model kept its half
circuit from the port node straight into Lg and had no Cb. Every block still
fitted, since each comes from node voltages and the coil current, but the
model's S11 looked into Lg alone and its source drove Lg through the bare
50 ohm. In the model_small_signal bench on the own extracted netlist the
model gave S11 of -5.6 to -6.0 dB against -12.6 to -13.3 dB from the circuit,
so model_s11 failed at all five corners, and the NF residual rose from under
0.01 dB to 0.13 to 0.25 dB.

The model now has Cb with its series loss from the port node to ground. The
port's current follows from the EMF and the port voltage, (0.5 V - v_port) /
50 ohm, and what it carries beyond the coil current flows in Cb. That makes
v_port = (i_port - i_g)(r_b + 1/(s c_b)) a linear fit like the gate coil's.
The input impedance is the Cb branch in parallel with the coil and what
follows it. The gain stays referred to the port node, as in the ac bench, so
Cb does not enter it. For noise, the port node sees the source and the Cb
branch as one source of 50 ohm in parallel with the branch, and r_b adds its
own thermal noise at the corner's temperature. The test network carries the
bench's 0.42 pF and 1.38 ohm, and a Cb twice as large moves c_b alone.

The fit gives c_b 0.420 pF and r_b 1.378 ohm at every corner, the bench's
values. The figures after the change, from the model_small_signal and ac
benches on the own extracted netlist:

=======  ==========  =======  ============  =============  ===========  =========
Corner   S11, model  S11, ac  S11 residual  Gain residual  NF residual  NF, model
=======  ==========  =======  ============  =============  ===========  =========
tt       -13.42      -13.27   0.96          0.141          0.007        2.72
ss_cold  -13.01      -12.67   1.01          0.170          0.005        1.91
ss_hot   -12.74      -12.64   0.92          0.115          0.009        3.41
ff_cold  -13.42      -13.14   0.93          0.133          0.005        2.01
ff_hot   -12.95      -12.92   0.88          0.091          0.008        3.51
=======  ==========  =======  ============  =============  ===========  =========

All figures are in dB, S11 is the worst over 5.15 to 5.85 GHz and NF is at
5.5 GHz. The S11 residual comes at the notch of the match (5.45 to 5.53 GHz,
near -20 dB), where the model is about 1 dB deeper. At the circuit's worst
in-band point the model is 0.04 to 0.34 dB optimistic. Near the notch a
small error in the input impedance moves S11 by decibels, and at 5.5 GHz at
tt the model gives 46.95 + 8.52j ohm against the circuit's 46.58 + 9.46j ohm.

Load resistor and the core's height
-----------------------------------

The 55 um rsil of the load runs up from the top of the Cn array to a
TopMetal2 drop below the vdd rail. At the old core height the longer rsil ran
into the rail at the top of the core and shorted vdd to vss. The core's height is now
the larger of the old rule and the rsil's top plus 25 um, 185.11 um in all,
and ``signoff run signoff/moina_core.toml`` passes DRC and LVS.

Common-mode stability on the chip's supply networks
---------------------------------------------------

With vdd through 0.1 nH, as when the macro shares a decoupled receiver rail,
and vss through 2 nH, K of the common-mode two-port was 0.40 at 2.9 GHz at
ss_cold (0.54 at tt) with the 0.4 nH tail coil (trial copies of the
sp_vdd0p1_vss2 bench, own extracted netlist). The common-mode S12 at 2.8 GHz
was 0.048, against 0.011 with vss through 0.1 nH, so the vss wire is again
the feedback path. Taking out the supply pads, the RF pads' diodes or the
board's Cb moved K_cm by less than 0.04.

Damping at the tail or at a supply tap of Ld did little:

- a resistor in series with the tail coil gave 0.51 with 5 ohm and 0.72
  with 15 ohm, which already costs 75 mV of headroom;
- 30 ohm across the 0.4 nH coil left K_cm at 0.39, because the coil's own
  reactance is 7 ohm;
- Ld returned to vdd through a 0.3 nH tap with 20 or 50 ohm across it gave
  0.45 and 0.38;
- 1.5 nH with 40 ohm across gave 0.66, 3 nH with 100 ohm 1.03 and with
  300 ohm 1.15.

A larger tail inductance holds down the common-mode gain itself, and the
higher the tail's impedance the better. A tail coil of Q 10 alone gave
0.81 at 1.5 nH, 0.96 at 2 nH, 1.22 at 3 nH and 1.44 at 4 nH (ss_cold), and
it carries no differential current. We took 3 nH.

Its DC resistance costs core current, because the replica's source sits on
vss while M1's sits above the drop of the feeds and the coils. Drawn like
Ld, four turns 10 um wide (2.3 ohm), it took the supply current at tt from
5.23 to 4.79 mA (sp bench). Three turns 20 um wide (1.42 ohm) gave 4.97 mA,
and resistors in the replica's sources then took back most of the rest.

Source drop under the replica
-----------------------------

The sources of M1 reach vss through the 1 ohm feed, Ls (0.914 ohm) and the
tail coil (1.42 ohm), which carries both sides' current, so each source sees
4.75 ohm at DC. With the 3 nH tail coil that lifts each source about 12 mV
above vss at tt, while the replica devices xm1r and xmns had their sources
on vss. The core ran at 2.36 mA a side at tt and 2.31 to 2.41 mA over the
corners (core_op bench, own extracted netlist), a replica ratio of 0.906
(power bench, tt, own extracted netlist).

Each replica now has an rppd in its source, xrrep in rep_s and xrns in
nsrc_s, both w=4u l=0.69u and 62.2 ohm at tt with their contacts (an
operating point at 100 uA). A full copy of the drop needs 26 times 4.75 ohm.
That is 124 ohm (w=2u l=0.69u), which put the core at 2.65 mA a side at tt
and 2.73 mA at ss_cold, over the 2.7 mA limit of the core_current row
(core_op bench, own extracted netlist). The ratio exceeds one with matched
sources because M2's drain sits near vdd and the replica cascode's at the
iref pin (0.65 V). DIBL at 0.13 um then leaves d1 about 26 mV above rep
(core_op bench, tt, schematic), and M1 runs at the higher Vds. We took half the value, so the replica copies
half the drop and the core sits at its 2.5 mA centre.

All figures below are from the own extracted netlist.

.. list-table:: Replica sources on vss and through 62 ohm
   :header-rows: 1

   * - Figure
     - Bench, corner
     - On vss
     - 62 ohm
   * - core current a side
     - core_op, tt
     - 2.36 mA
     - 2.50 mA
   * - core current a side
     - core_op, all five
     - 2.31 to 2.41 mA
     - 2.45 to 2.57 mA
   * - replica ratio
     - power, tt
     - 0.906
     - 0.962
   * - M1 Vds - Vdsat
     - power, tt
     - 109 mV
     - 100 mV
   * - supply power
     - power, tt
     - 6.08 mW
     - 6.43 mW
   * - supply current
     - ac, tt
     - 4.97 mA
     - 5.26 mA
   * - gain, lowest and highest in the band
     - ac, tt
     - 16.85 and 18.07 dB
     - 17.05 and 18.30 dB
   * - S11, highest in the band
     - ac, tt
     - -13.18 dB
     - -13.27 dB
   * - NF at 5.5 GHz
     - noise, tt
     - 2.77 dB
     - 2.71 dB
   * - gain, lowest and highest in the band
     - ac, ff_hot
     - 15.46 and 16.90 dB
     - 15.63 and 17.08 dB
   * - S11, highest in the band
     - ac, ff_hot
     - -12.86 dB
     - -12.92 dB
   * - NF at 5.5 GHz
     - noise, ff_hot
     - 3.56 dB
     - 3.51 dB

With the resistors the function bench gives 17.53 dB at tt and settles
238 ns after EN rises. M1's margin is lowest at ff_hot, 84 mV (power bench,
own extracted netlist).

IIP3 of the model with the large tail coil
------------------------------------------

With the 3 nH tail coil and the board match, the transistors' two-tone IIP3
fell to -1.13 dBm at ss_cold and -0.07 dBm at ff_cold (model bench, own
extracted netlist), while the cubic from the single-tone compression sweep
gives +2.06 and +2.42 dBm. The model_iip3 row (1.5 dB) misses there by 3.18
and 2.49 dB. The IIP3 row itself holds with 11 dB to spare, and the hot
corners agree within 0.1 dB.

Trial copies of the two-tone deck at ss_cold point at the common mode at
twice the tone frequency. With the 0.4 nH tail coil the transistors give
+0.27 dBm. Taking out the RF pads' ESD diodes changes nothing (-1.24 dBm),
but either bench wire made stiff (0.01 nH on vss or on vdd) gives +1.89 or
+1.78 dBm, within 0.3 dB of the cubic. So the pair's second-harmonic current
in the tail coil and in the die's bond wires moves the sources against the
board that holds the gates, and that voltage mixes with the tones into IM3
in a way that a memoryless cubic fitted from one tone does not follow.

Three ways of lowering the tail's impedance near 11 GHz each broke the
common-mode stability that the coil is there for (sp benches over the supply
networks, own extracted netlist, ss_cold):

- a series trap at 11 GHz from the tail to vss (1 pF and 0.21 nH) gave
  +0.70 dBm, but K_cm -0.76 at 3.1 GHz, and the same trap damped by 15 ohm
  (0.5 pF) K_cm 0.30;
- a capacitor at the tail gave +0.70 dBm at 0.5 pF and +1.24 dBm at 1 pF,
  with K_cm 0.30 and -0.09, because above the tail's resonance the
  degeneration turns capacitive;
- 1 pF from vdd to vss on the die left the IIP3 at -1.49 dBm.

150 fF from each gate feed to the tail gave +5.17 dBm and K_cm 1.62, but as a
shunt at the gate it took S11 to -3.1 dB and the gain to 11.6 dB, so it would
need the match searched again. The model_iip3 row stays on the pending list
with these figures.

Every figure of this note comes from the two-tone deck with gear at 4 ps,
which was not checked at a smaller step on that core. On the present core,
with steps that have converged (Two-tone IIP3 and the time step), the
transistors and the cubic agree within 0.05 dB at ss_cold, and the row
misses at ff_cold and ff_hot instead. So the common-mode cause above and the
three trials made against it do not bear on the present miss.

Gate resistance of M1 and M2 as drawn
-------------------------------------

The kit's sg13_lv_nmos passes ngcon=2 to its PSP 103.6 card, and the card's
rfmode=1 terms are rshg 3 ohm/sq, rgo 40 ohm and rint 1.3025e-11 ohm m2 (xgw
is left at its default of 0.1 um). The model's parasitic resistance section
computes, for each finger of width Wf = w/ng::

    Rfinger = rshg (Wf / (3 ngcon) + xgw) / (ngcon l) + rint / (Wf l) + ng rgo

and the ng fingers of an instance sit in parallel, so rgo counts once an
instance and the other two terms are divided by ng. For a 2 um finger of
0.13 um the rshg term is 5.00 ohm and the rint term 50.10 ohm. The schematic
comment's 27.5 ohm is therefore the rshg term (2.50 ohm) and the rint term
(25.05 ohm) of a two-finger instance together, and its total of 67.5 ohm is
right. An operating point in ngspice reads the same values from the model
(rg = 67.548 ohm for w=4u ng=2 and 95.096 ohm for w=2u, with either value of
pre_layout).

Magic returns each unit as two instances of w=2u, and each of them counts
rgo again. The two together carry 47.55 ohm, 20 ohm less than the schematic's
instance.

As drawn, neither PCell finger has a contact of its own. layout/draw_core.py
joins the two fingers of a unit by a GatPoly strap 0.34 um wide at one end
(below the fingers for M1, above them for M2), 0.18 um beyond the active
area, with one contact and one Via1 over the drain strip between the
fingers. So each finger is fed from one end, which the model would describe
with ngcon=1. We took the drawn value from the kit's typical interconnect
technology file (GatPoly 7.0 ohm/sq, 15 ohm a GatPoly contact, 9 ohm a Via1)
and kept the model's rint term, because the silicide to poly interface is
there whatever the drawing.

.. list-table:: Drawn gate resistance of one unit
   :header-rows: 1

   * - Part
     - Value
   * - finger over the channel, fed from one end (7.0 ohm/sq, w / 3l)
     - 35.90 ohm
   * - finger from the active edge to the strap (0.18 um)
     - 9.69 ohm
   * - strap from the finger to the contact (about 0.6 squares)
     - 4.2 ohm
   * - silicide to poly interface (rint / (Wf l))
     - 50.10 ohm
   * - one finger
     - 99.9 ohm
   * - two fingers at the contact
     - 49.9 ohm
   * - contact and Via1
     - 24.0 ohm
   * - unit
     - 73.9 ohm

The model's own formula with ngcon=1 and rgo once a unit gives 73.89 ohm,
close to the figure from the drawing. The three figures compare as follows,
with 26 units a side in parallel.

.. list-table:: Gate resistance of M1 and of M2
   :header-rows: 1

   * - Netlist
     - Devices of a unit
     - Per unit
     - Per side
   * - schematic
     - one w=4u ng=2, ngcon=2
     - 67.55 ohm
     - 2.598 ohm
   * - own extracted
     - two w=2u, ngcon=2
     - 47.55 ohm
     - 1.829 ohm
   * - as drawn
     - two fingers fed from one end
     - 73.9 ohm
     - 2.84 ohm

The own extracted netlist is therefore 26 ohm a unit (1.0 ohm a side) light.
The kit's subcircuit fixes ngcon and takes rshg and rgo from its card, so
nothing per instance can change them. For a trial we placed a resistor of
52.79 ohm in series with the gate of each of the 208 one-finger devices of M1
and M2 in a copy of the own extracted netlist, which brings every unit to the
drawn 73.9 ohm. The resistor is noisy at the circuit's temperature, like the
model's gate resistance, and neither has a temperature coefficient.

.. list-table:: NF at 5.5 GHz (noise bench)
   :header-rows: 1

   * - Corner
     - Own extracted
     - Own extracted, drawn gate resistance
   * - tt
     - 2.7104 dB
     - 2.7504 dB
   * - ff_hot
     - 3.5058 dB
     - 3.5493 dB

NF rises by 0.040 dB at tt and 0.044 dB at ff_hot. The nf row (4 dB at every
corner) and the nf_typical row (3 dB at tt) still hold. These runs were made
on the core as it stood before the bias loops got their headroom. The RF
devices and their wiring did not change with that, and the own extracted
netlist of the redrawn core gives 2.715 dB at tt and 3.491 dB at ff_hot.

The wiring between Cin and the gates is not part of these figures, since
the own extracted netlist carries no wire resistance. A trial extraction of
the core with Magic's wire resistors (parasitics = "rc", with pre_layout=1 set
as in make extracted) puts an effective 8.0 ohm between Cin's plate and the
52 M1 gates of a side (the mean gate voltage for equal gate currents), and
5.9 to 9.1 ohm to single gates. With that netlist the nf_typical row fails
at tt and the nf row at ff_hot, before the drawn gate resistance is added.

.. list-table:: NF at 5.5 GHz with Magic's wire resistors (noise bench)
   :header-rows: 1

   * - Corner
     - Extracted with wires
     - Extracted with wires, drawn gate resistance
   * - tt
     - 3.1863 dB
     - 3.2250 dB
   * - ff_hot
     - 4.0220 dB
     - 4.0638 dB

The rise of about 0.5 dB over the own extracted netlist covers the wire
resistance of every net, and we have not yet split it between the gate
wiring and the rest.

Antenna rules
-------------

``make antenna`` runs the kit's antenna deck (SG13G2 layout rules, 7.1) on
the drawn core through the kit's DRC runner, on one KLayout thread::

    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
        --path=build/gds/moina_core.gds --topcell=moina_core --antenna_only
        --mp=1 --density_thr=1 --run_dir=build/antenna

It then lists every gate net with its cumulative ratios, from
layout/antenna_ratios.drc, which forms the nets as the kit's deck does. The
target fails when the report is missing, stops before the deck's last rule
or holds a violation. It runs in about 6 s and is not part of make check.

The drawn core has no violation, both as it stood before the bias loops got
their headroom and as redrawn for it (the table is the latter). The RF gates are the nets closest to a
limit, because each carries Cin's bottom plate on Metal5 (1572 um2 of Metal5
in all) over 13.52 um2 of gate and has no diffusion of its own.

.. list-table:: Gate nets of the drawn core, with the bias of the loop headroom
   :header-rows: 1

   * - Net
     - Gate
     - Metal / gate
     - Via / gate
     - Diode
     - Limits (Ant.b or Ant.e, Ant.d or Ant.f)
   * - g_p, g_n
     - 13.52 um2
     - 139.3
     - 0.26
     - none
     - 200, 20
   * - en
     - 1.95 um2
     - 28.9
     - 0.26
     - none
     - 200, 20
   * - sense
     - 10.40 um2
     - 78.9
     - 0.11
     - 8.36 um2
     - 20000, 500
   * - vcas
     - 28.08 um2
     - 58.1
     - 0.15
     - 27.74 um2
     - 20000, 500
   * - vss
     - 5.20 um2
     - 1406.4
     - 66.84
     - 736.02 um2
     - 20000, 500

Note that the kit's deck joins the metals through the vias alone and reads
neither the MIM layer nor Vmim. A MIM top plate therefore counts only
through the TopMetal1 it is drawn on. Cin's top plate is on in_p and in_n,
which hold no gate in the core.

Headroom of the bias loops
--------------------------

xm2c, the sensing device of the vcas loop, sat at the edge of saturation
(Vds - Vdsat from -58 mV at ff_hot to +44 mV at ss_cold, power bench, own
extracted netlist). Its drain is the follower's gate, so its Vds is its own
Vgs less the follower's Vsg, and the follower's Vsg carried body effect from
a well at vdd. We moved the follower (xmpsh) into a well of its own on vcas
and made it four times as wide (80 um), and with the changes below xm2c now
keeps 72 mV or more. Two more devices of the loop were out of saturation
once the power bench printed every device of it. The pull-up PMOS (xmpu) cannot stay saturated at ss_cold, where
vcas comes within 45 mV of vdd, so a 5 kohm rppd behind an enable switch now
carries the follower's current (11 uA at ss_cold, 85 uA at ff_hot). The
mirror's cascode (xmnc, gate on vcas) fell to -26 and -37 mV at the ss
corners (power bench, schematic, with the wider follower), and the mirror's NMOS source now works without it, at about 0.3 V
more Vds than xm1r, which gives the mirror about 120 uA at tt.

The replica stack shares one budget between its two devices, because xm2r's
drain is the reference pin at vb. Vds of xm2r is Vgs of xm1r less Vds of
xm1r, so their two margins add up to about Vgs - 2 Vdsat, 104 mV at ff_hot.
Three trials on the schematic showed that only vcas moves the split: xm2r
made of two units (9 mV for xm2r at ff_hot, 123 mV for xm1r), xm2r at
l = 0.15 um (27 mV and 76 mV) and the same with xrcas at 8.5 um (14 mV and
87 mV). xrcas at 8 um (2.1 kohm) gives the split below. M1 keeps 75 mV or
more, and the replica ratio stays within 0.944 to 0.986.

.. list-table:: Vds - Vdsat, mV (power bench, own extracted netlist)
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - M1
     - 94
     - 88
     - 76
     - 103
     - 99
   * - M2
     - 698
     - 618
     - 576
     - 834
     - 782
   * - xmpsh, the vcas follower
     - 812
     - 911
     - 826
     - 797
     - 711
   * - xm2c, the sensing device
     - 96
     - 108
     - 132
     - 72
     - 86
   * - xmpm and xmpd, the PMOS mirror
     - 376
     - 325
     - 204
     - 365
     - 293
   * - xmns, the mirror's NMOS source
     - 367
     - 229
     - 210
     - 540
     - 520
   * - xm2r, the replica's cascode
     - 165
     - 279
     - 196
     - 152
     - 54
   * - xm1r, the replica's input device
     - 65
     - 73
     - 51
     - 73
     - 52

Loop gain of the bias loops
---------------------------

Each loop is cut at one wire by Tian's method (moina/loop_bench.py): the vcas
loop at the follower's source, where the follower drives vcas, and the
replica loop at the reference switch, where iref leaves xm2r's drain for vb.
The bench moves the devices on one side of the cut onto a net of its own in a
copy of the netlist (the follower's well moves with its source) and then runs
two ac analyses on the unchanged operating point, one with 1 V in series and
one with 1 A into the driven side. The unit test checks the formula against
an amplifier with a known loop gain.

.. list-table:: Loop gain (loop_vcas and loop_replica benches, own extracted netlist)
   :header-rows: 1

   * - Corner
     - vcas loop: DC gain, unity, phase margin, gain margin
     - replica loop: DC gain, unity, phase margin, gain margin
   * - tt
     - 18.9 dB, 35.8 MHz, 68.5 deg, 43.6 dB
     - 45.0 dB, 92.8 MHz, 93.4 deg, 41.6 dB
   * - ss_cold
     - 17.8 dB, 23.5 MHz, 61.7 deg, 62.4 dB
     - 46.6 dB, 91.2 MHz, 92.8 deg, 42.5 dB
   * - ss_hot
     - 16.9 dB, 23.0 MHz, 62.1 deg, 63.3 dB
     - 42.5 dB, 77.2 MHz, 94.1 deg, 43.5 dB
   * - ff_cold
     - 19.7 dB, 47.2 MHz, 74.5 deg, 37.1 dB
     - 46.8 dB, 111 MHz, 93.8 deg, 41.1 dB
   * - ff_hot
     - 18.8 dB, 43.9 MHz, 72.2 deg, 38.9 dB
     - 41.2 dB, 95.5 MHz, 94.8 deg, 42.2 dB

In the ten fixed-seed mismatch samples at tt the vcas loop's phase margin
spreads from 67.98 to 68.82 deg and the replica loop's from 93.08 to
93.83 deg. The vcas loop's gain is low (7 to 10), because xm2c is degenerated by
2.1 kohm and the follower drives the 5 kohm pull-up. A disturbance of vcas is
then cut to a tenth of what it would be without the loop, which is enough for
a cascode bias.

We checked the method once against a transient (tools/loop_step.toml, the
loop_step bench, own extracted netlist). A 1 uA step into sense, where xm2c's
current meets the mirror's, moves vcas by 2.50 mV at tt and 2.64 mV at
ss_cold, the corner of least phase margin, with 11.8% and 17.2% overshoot.
The second-order rule for 68.5 and 61.7 degrees predicts 5.2% and 8.5%, and
the step response of T / (1 + T) from the bench's own loop gain 7.4% and
13.7%. An ac analysis of the same injection at ss_cold gives 16.8%, so the
transient and the small-signal circuit agree, and the rest is the transfer
from sense to vcas, which is T / (1 + T) only while xm2c's degenerated
transconductance stays flat. The loop gain itself is not a two-pole one
(its own T / (1 + T) overshoots by 13.7% where the rule gives 8.5%), so the
second-order rule understates the overshoot here.

The ff_cold mismatch sample without an operating point
------------------------------------------------------

Before the loops got their headroom, sample 6 of the ten fixed-seed samples
at ff_cold had no DC operating point in the sp bench (Operating point of the
vcas loop). The function bench starts that sample by a transient from EN
low, and on the core of that time it reached 5.53 mA and a gain of
18.01 dB, next to 5.51 mA and 17.99 dB without mismatch, so the loop had no
second state there. The DC solver lost its way (gmin and source stepping
both failed), and the circuit did not. With the bias of the previous
sections all ten samples converge in the sp bench at ff_cold (K_cm 1.820 to
1.869), and the function bench (`--samples 10`, ff_cold, own extracted
netlist) starts every one of them from EN low to 5.26 to 5.81 mA within
262.8 to 265.1 ns, with a gain of 17.70 to 18.34 dB.

Start-up from the supply, from EN and from either rail
------------------------------------------------------

With the resistor pull-up the macro starts without overshoot. The start-up
benches (own extracted netlist) give a supply current that rises straight to
its final value from a 1 us supply ramp and from EN, where the pull-up PMOS
and the start-up PMOS of the earlier bias overshot to 1.86 times the final
current (9.7 mA at ss_hot, enable_toggle bench on the core of that time).
The price is a slower start, 384 ns at ss_cold from EN against 305 ns
before, well inside the 1 us row. From the supply ramp the current settles
within 1% at 1083 ns after the ramp starts at worst (ss_cold), so 83 ns
after the ramp ends.

Released from vcas held at vss, the loop reaches the free operating point
within 381 ns (ss_hot), but the supply current first peaks at 16 to 41 mA
(ss_hot and ff_cold, startup_held bench). Released from vdd, it settles
within 141 ns with no peak above 5.7 mA. With vcas at vss xm2r is off, so the reference current
has no path in moina, and we read the peak as M1 and M2 conducting with the
vb that this leaves until the replica pulls it back (we have not plotted vb).
vcas does not come near vss in operation. While EN is high the pull-up
holds it up, and EN low grounds vb together with vcas.

Two bench changes were needed. ngspice stalled on the supply ramp at the kit's
antenna diode on the gate of the vdd clamp, whose time step shrank without
end once its reverse bias passed about 80 mV (vdd near 0.24 V), whatever the
tolerances. The ramp bench alone sets that 0.3 um2 diode's area factor to 0
(well under 1 fF and fA of leakage). The held bench first held vcas through
a 1 ohm switch, and at the fast corners the follower, now 80 um wide, pulled
16 mA through it, so vcas sat 16 mV under the hold and the bench's check
refused the run. The switch is now 1 mohm.

Gain step as a tank shunt
-------------------------

The plan's step was a switched resistor across the tank. A PMOS of 14 um at
each output with a resistor behind it to vdd gives about 6 dB at 5.5 GHz, but
the step's gain then falls by 3.5 to 4 dB over the band (ac_step bench, tt,
own extracted core of the last landing with moina_step's first cut). The tank
sits above the band so that its rise offsets the fall of the board match, and
a shunt that halves its impedance takes most of that rise away. A capacitor
beside the resistor, or in series with it, made the tilt worse. At the five
corners the step spread from 8.1 to 15.8 dB against its 9 to 14 dB window.
The step is now a dump pair in the core: 28 instances of M2's unit a side,
drain on vdd, source on d1, with their gates switched from vss to vcas. They
take a share of M1's signal current at the same Vgs as M2, so the tank keeps
its shape and the step's tilt is that of high gain (1.4 to 1.7 dB at tt).
With 26 instances the step was 5.4 dB and with 30 it was 6.2 dB at tt, on a
trial copy of the extracted core with the dump devices added by hand.

Bypass linearity and the off input pair
---------------------------------------

With the core off, M1's gates sit at 0 V behind Cin, and their C-V near 0 V
sets the bypass IIP3: +2.2 dBm with -20 dBm tones and +8.6 dBm with -10 dBm
tones on the first bypass network (iip3_bypass bench, tt, schematic with
wire estimates), so the intercept is not yet on a 3:1 slope at those levels.
Holding the gates at vdd through their bias resistors in the bypass took
the intercept to +18.9 dBm (-20 dBm tones, schematic without estimates), but
the inverted pair then loads each pin with 19.5 mS through its channel and
the source coils, four times the conductance that the match needs, so no
network in parallel can restore S11 (-3.9 dB). Gates at 0.45 V gave +6.8 dBm
with S11 at -6.4 dB. The gates stay at 0 V with the core plainly off.

Bypass match and the pin switch
-------------------------------

The first bypass path had a 20 um NMOS at each pin (33 ohm on). Its channel
capacitance when on moved the bypass match down to 5.3 GHz, and S11 was -8.4
dB at 5.85 GHz whatever the series capacitor and resistor were. Centring Lg
on both modes at once left both at about -11 dB at tt. A 6 um switch (110 ohm
on) with 800 ohm behind the output switch, which also flattens the load that
the path sees, gave S11 of -13.1 to -14.1 dB in the bypass at the five
corners with the gate coil unchanged (ac_bypass bench, schematic with wire
estimates).

Step gain window and noise
--------------------------

With the dump pair on, the step's noise figure is 6.69 dB at tt and 7.71 dB
at ff_hot against its 6 dB row (noise_step bench, own extracted netlist). A
cascode device's noise is held down by the high impedance that M1 leaves at
d1, and the dump pair takes that away: each of M2 and M3 now sees the other's
1/gm at its source. At tt M2 gives 54% of the output noise and M3 20% in the
step, against 43% for M2 in high gain, and the signal is 6 dB smaller. A
resistive shunt at the tank costs less noise for the same step but tilts
the gain, and 20 dump units (5.77 dB at tt, 6.78 dB at ff_hot) leave too
small a step for the 9 to 14 dB window (15.45 dB at ss_cold). The step's
highest gain is 14.20 dB at ss_cold against 14 dB, because high gain itself
reaches 19.71 dB there. Lg at 3.5 nH brings it to 13.79 dB but takes the
bypass S11 to -9.31 dB, and turning the bypass output switch on in the step
(940 ohm to vdd) brings it to 13.80 dB but drops the bottom of the band to
8.43 dB at ff_hot. Driving the dump gates from vdd instead of vcas makes
the split depend on vdd - vcas, which ranges from 45 mV to several hundred
mV over the corners. Both rows stand on signoff/pending.

Off core nodes in the bypass
----------------------------

The modes bench first stopped at ff_hot because rep, between xm1r and xm2r
with both off, drifted 0.9 mV over the bypass dwell's last 20 ns. With the
core off, rep and sense have only leakage to hold them. They are left out of
the bypass dwell's own settling and judged on every change out of the
bypass, which must bring them back within 5 mV.

Bypass two-tone on the extracted core
-------------------------------------

On the own extracted core with the core off, the two-tone transient stopped
at 40 fs on a too small time step at three of four tone levels, and so did
a run with no tone. rshunt=1e9 (1 Gohm from every node to ground) got it
past the start at -25 and -20 dBm, but at -10 dBm the run still stopped at
tt. With the dump pair on the kit's plain model the runs at -20, -15 and
-10 dBm finish without rshunt, which now breaks the start instead, and give
+2.26, +6.59 and +8.04 dBm (IM3 at -44.5, -43.2 and -36.1 dBc; iip3_bypass
bench, tt, own extracted netlist, about 15 minutes a run). The run at -25
dBm still stops at 40 fs. IM3 stays near -44 dBc from -20 to -15 dBm, so
below -10 dBm it does not come from a cubic, and the device tables give
about +16 dBm (tools/bypass_im3.py). With M1 replaced by linear capacitors
the slope is 3:1 at about +8 to +9 dBm, so the rest of the path (mostly the
pin switch's channel and the ESD diodes) limits the intercept there. The
deck and its row sit in tools/iip3_bypass.toml, outside CI, since five
corners would add over an hour of CPU time, and the row stands on
signoff/pending.

Mode pin pull-downs
-------------------

The first pull-downs, 0.15 by 20 um NMOS devices with their gates at vdd,
drew 2.06 uA at ff_cold from a pin driven high, against 2 uA
(modes_disabled bench, schematic with wire estimates). At 25 um long they
draw 1.65 uA at ff_cold on the own extracted core.

Drawing the dump pair
---------------------

With d1 on the outer diffusions of each M3 unit, as in the M2 units, NF at
ff_hot was 4.05 dB, over its 4 dB row (noise bench, own extracted core). The
M3 units are now turned round, with d1 on the middle strip that their two
fingers share, which halves the junction that the off pair adds to d1:
3.96 dB at ff_hot. A vdump strap 1 um from the g strap put 3.3 fF on g_p;
at 3 um it is 1.6 fF. The neutralization array's ring ties came 0.08 um
from the new end dummies (Metal1 spacing), so they moved out to 29.9 um, and
the M2 end dummies, which tied themselves upward into the new row, now tie
downward. core_op in signoff/moina_core.toml stopped on an unknown
moina_step, since moina now holds it; that configuration includes
spice/moina_step.spice, which in core_op only buffers EN and holds dump_b
high.

The dump pair's device model and the time step
----------------------------------------------

With the dump pair drawn, CI ran for 94 minutes and timed out at ss_cold in
the function, supply_ramp, enable_toggle and startup_held benches, and in
the model bench at every corner. The power bench at ss_cold took more than
25 minutes for its 200 ns, against 31 s with the dump pair taken out of the
same netlist, and a 20 ns run kept the time step near 1 ps throughout
(20,687 accepted points and 4,787 rejected). The cause was the kit's RF
model (rfmode=1) on the M3 units, whose non-quasi-static charge node does
not settle on a device held in cut-off. The same run with M3's gates at
0.1 V, 0.2 V or on d1 took 60 to 75 s, but gates near d1 were slow at ff_hot
instead, so no off level cures it at every corner.

The M3 units now use the kit's plain model. The power bench at ss_cold then
takes 51 s, the modes bench 133 s at ss_cold and 129 s at tt, and the model
bench 403 s at tt (signoff sim, own extracted netlist, one run each). The
plain model drops the RF model's gate, junction and bulk resistances, so the
off pair loads d1 a little more. NF at the ss_hot_bcs crossing rose from
3.981 to 4.006 dB against the 4 dB row (noise bench, own extracted netlist,
Lg 3.4 nH). Lg at 3.35 nH brings it to 3.996 dB, with ff_hot at 3.946 dB,
the highest gain 19.91 dB at ss_cold and S11 at -12.17 dB or better at the
nine corners and crossings. The step's highest gain rises to 14.44 dB at
ss_cold and its S11 to -10.79 dB (ac_step bench, own extracted netlist).

Tone bursts in the modes deck
-----------------------------

With the dump pair on the plain model the modes deck takes about 130 s a
corner, and it now runs in CI at the five corners. Its tone bursts at tt
took 1567 s with breakpoints 20 to a period and gear steps (about 80 steps a
period), too long for CI. With 10 breakpoints a period, gear's damping took
0.27 dB off the high-gain tone (17.86 against 18.13 dB), and trapezoidal
steps at the same density gave 18.17, 12.62 and 1.60 dB for high gain, step
and bypass against 18.13, 12.58 and 1.58 dB, in 858 s. With 5 breakpoints a
period and trapezoidal steps the tones fell 0.2 to 0.3 dB (modes_window
bench, tt, own extracted netlist, one run each). The burst deck uses 10
breakpoints a period with trapezoidal steps. In CI signoff started it some
19 minutes in, after the specification's benches, and the whole run then
took about 35 minutes, so the bursts run outside CI (make modes_window).

The function and supply_ramp benches carry the same 20 ns tone, so they
now use the same 10 breakpoints a period with trapezoidal steps. At tt the
gain moved from 18.136 to 18.170 dB (function) and from 18.136 to 18.176 dB
(supply_ramp), the start-up and settling times by less than 0.1 ns, and each
run took about half the time (134 s and 164 s against 292 s and 302 s).

First step of the two-tone decks
--------------------------------

With Lg at 3.35 nH the model bench's two-tone deck stopped at ff_hot on a
too small time step at 40 fs, on the I/O ring's iovdd, and so did the
bypass two-tone at -25 dBm. ngspice's first step is a hundredth of the
print step. A run to 0.2 ns, whose first step is half as long, passed, and
so did 10 ns runs with a print step of 2 or 1 ps. The two-tone decks now
print every 2 ps with a 4 ps maximum step, which keeps every later step as
before. Raising itl4 to 500, gmin, abstol and dropping vntol did not help.
