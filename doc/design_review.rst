Design review
=============

The plan was reviewed before design work, and a second reading of the plan
added one more case. Each finding below names the case that failed, what was
changed, and the run that covers it. Figures are from ``signoff sim`` on the
schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With rfmode=1 the kit adds 40 ohm of gate resistance to every instance,
       so one 40-finger M1 would carry about 41 ohm and spoil S11 and NF.
     - high
     - Fixed. M1 and M2 are 26 repeated two-finger instances a side. The kit's
       formula gives 67.5 ohm an instance, 2.60 ohm a side, written beside M1
       in moina_input. The device tables use the same instance.
     - ac and noise benches at tt on the own extracted netlist: S11
       -13.27 dB, NF 2.71 dB. The README sets the schematic, Magic's netlist
       and the own netlist side by side (tools/compare.py, ac, noise and sp
       at the five corners).
   * - 2
     - Once the core is drawn, the IIP3 row runs on the extracted netlist,
       not the schematic that the specification names.
     - low
     - Kept, since the extracted netlist is the stricter case at the worst
       corner. The README and the datasheet give the schematic figure beside
       it.
     - iip3 row at the five corners on the own extracted netlist, from the
       model bench's two-tone run (-1.13 dBm at worst, ss_cold); the same
       deck on the schematic at the five corners (-0.70 dBm at worst,
       ss_cold), both from ``make datasheet`` and set side by side in the
       datasheet (Linearity) and the README (Results).
   * - 3
     - With iref shunted to vss when EN is low, the disabled draw is the
       whole 100 uA reference.
     - high
     - Fixed. EN low opens the iref path with a transmission gate and grounds
       vb and vcas. The bench reference is a cascoded PMOS mirror on a supply
       source of its own, and the mixer has its own supply.
     - disabled_current row at every corner (3.0 nA at tt, 0.17 uA at
       ff_hot) and the power row (5.90 mW at tt).
   * - 4
     - Constant-current bias was said to spread the gain beyond 15 to 20 dB.
     - reported high
     - Not confirmed for gm: the port-referred gain barely follows the bias.
       The spread came from the load and MIM trim corners and the inductor
       loss over temperature, and finding 12 closed it.
     - gain_min and gain_max rows at the five corners and at the four
       crossings (signoff/moina_crossings.toml); ``make crossings``
       (doc/crossings.rst: 16.33 to 18.97 dB on the own extracted netlist).
   * - 5
     - With the cascode gates at vdd the replica copies the Vds of M1 only at
       low supply, and the mirror runs 30% high at ff_hot.
     - medium
     - Fixed. vcas is a 1:26 copy of M2 above 0.3 V of rppd, and the replica
       is the whole stack at that vcas.
     - power bench, core current a side: 2.48 mA at tt and 2.45 to 2.52 mA
       at the other corners (signoff sim power at each, own extracted
       netlist); core_current row of signoff/moina_core.toml.
   * - 6
     - sp ports at DC 0 on the outputs would draw 22 mA a side and judge K at
       a false operating point.
     - medium
     - Fixed. Every port is AC-coupled, and the pads keep DC through a
       bias-tee choke.
     - The sp bench prints the supply current beside the ac bench's at
       every corner; both print 5.223 mA at tt (own extracted netlist).
   * - 7
     - The gain budget missed the 2 Cgd gate shunt, the cascode node and the
       mixer coupling.
     - high
     - Fixed by simulation rather than by the budget. The shunt is larger on
       this kit than planned (Cgd is 0.3 of Cgg), so M1 is smaller and
       denser. On the extracted core Ls is 1.2 nH and Lg 3.7 nH (finding
       13).
     - gain_min and gain_max at tt: 17.42 and 18.11 dB (own extracted
       netlist).
   * - 8
     - The noise budget underrated the cascode and the M1 term.
     - medium
     - Fixed. The noise bench prints the five largest contributors, grouped
       over repeated instances.
     - nf row at every corner: 2.65 dB at tt, 3.39 dB at ff_hot (own
       extracted netlist).
   * - 9
     - A function transient that carries a tone through the whole start-up
       would take 6 to 13 minutes a corner.
     - medium
     - Fixed. The function bench settles for 1 us with no tone and takes
       start-up from the supply current. The 20 ns tone is a repeated PWL
       period, whose breakpoints hold the time step only while it runs.
     - Bench CPU times at tt on the own extracted netlist and the CI wall
       time in the README (CPU time), the model benches included. The iip3
       bench steps at 4 ps on the extracted core (Design notes, Two-tone
       IIP3 and the time step). The small-signal model runs as a bench of
       its own, model_small_signal, and the planted fault
       source_coil_loss_decimal reruns only that bench. The iip3 bench left
       signoff/moina.toml once the model bench's own two-tone run gave the
       IIP3 row its figure.
   * - 10
     - One 10 pF decoupling MIM breaks MIM.g (5625 um2 at most).
     - low
     - Fixed. Two 5.0 pF devices of 57.7 by 57.7 um (3329 um2).
     - DRC of the drawn core (signoff run signoff/moina_core.toml, 0
       errors).
   * - 11
     - The 100 ohm source stayed across the S-parameter ports, a 20 mS shunt
       a side that would hide a differential K below 1 out of band.
     - high
     - Fixed. The RF source is bench/rf_source.spice, which only the ac,
       noise, iip3, power and function benches include. In the sp bench the
       four ports are the only terminations at rf_p and rf_n.
     - sp bench and its stability rows.

The first landing was reviewed as a whole, and the findings below came out
of that review. Figures are from ``signoff sim`` on the own extracted netlist
of the drawn core unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 12
     - The gain window was missed at ff_hot (13.99 dB) and ss_cold
       (20.31 dB), and the crossings spanned 13.6 to 20.7 dB. The loaded
       tank Q was about 4.9, and the load had almost no temperature
       coefficient against the coil's loss.
     - high
     - Fixed. The load is rsil and rppd in series (about +1800 ppm/K), which
       holds the tank resistance over temperature, and the tank has no trim
       MIM, so its loaded Q is near 2.6. Ld sets the level on the extracted
       core.
     - gain_min and gain_max rows at every corner, and the same rows at the
       four crossings in signoff/moina_crossings.toml. On the own extracted netlist
       16.36 dB (ff_hot) to 19.21 dB (ss_cold) over the corners and 16.33
       to 18.97 dB over the crossings; on the schematic 15.90 to 19.35 dB
       and 15.80 to 19.11 dB.
   * - 13
     - Extraction changes the device capacitances the design was centred
       on. Magic's netlist has ``pre_layout=0`` and adds back almost none of
       the in-device capacitance.
     - high
     - Fixed. ``make extracted`` writes our own netlist, Magic's with
       ``pre_layout=1`` on every MOS device, and both configurations name it
       in their ``extracted`` key. Cn, Lg, Ls and Ld were centred again on it.
     - README, the main rows on the schematic, on Magic's netlist as it
       comes and on the own netlist side by side (tools/compare.py). At tt, S11 is -11.7,
       -6.59 and -13.3 dB on the three.
   * - 14
     - The match was sensitive to Cn and to gate-drain wiring, which the
       wire estimates did not carry.
     - high
     - Fixed. Cn is 7.3 fF units with spares that have both plates on the
       gate, so a trim moves one unit. The estimates carry gate-drain
       coupling on both paths and the feed resistances.
     - ``make cn_sensitivity`` (doc/cn_sensitivity.rst, ac bench at ss_hot
       with Cn at -20% and +20%, schematic). S11 -12.19, -12.08 and
       -11.96 dB at -20%, 0 and +20%.
   * - 15
     - The vcas generator's output device ran in triode, so vcas followed
       vdd and M1 kept 53 mV above Vdsat at ss_cold.
     - medium
     - Fixed. A loop holds vcas at the replica's current through a PMOS
       follower, which needs no headroom to vdd.
     - power bench at each corner, saturation margins of M1, M2 and the
       follower, held by the headroom rows since finding 22. On the own
       extracted netlist, M1 76 mV (ss_hot) to 103 mV (ff_cold), M2 0.58 to
       0.83 V, the follower 0.71 to 0.91 V.
   * - 16
     - The iref pin sat at 0.80 V at ss_cold, and the bench's reference
       left saturation and gave 89.8 uA.
     - medium
     - Fixed. iref flows into the replica cascode's drain, so the switch
       carries no DC current. The bench's reference is a cascoded mirror of
       wide devices, and the README's port table gives the pin's range.
     - power bench at each corner, iref_ua and iref_pin_v. 100 uA within
       0.2% at every corner, the pin at 0.56 V (ff_hot) to 0.73 V
       (ss_cold).
   * - 17
     - The replica ratio was 9% off, because the lumped Ls loss also acted
       at DC, and one replica instance sets the whole core current.
     - low
     - Fixed for the ratio. Each coil has a DC resistance of its own. One
       replica instance is kept, and its spread is recorded.
     - power bench, replica_ratio at each corner; ac bench with ten
       mismatch samples at tt. Ratio
       0.943 (ss_hot) to 0.987 (ff_cold); supply current 4.84 to 5.78 mA and lowest gain
       16.60 to 17.50 dB over the samples
       (own extracted netlist).
   * - 18
     - The RF inputs carried no pad capacitance.
     - medium
     - Fixed. Each RF pad has its plate and feed (18.85 fF since the pad was
       drawn, ``make pad``) and the kit's diodevdd_2kv and diodevss_2kv at
       rf_p and rf_n, in moina_inductors. Finding 19 moved them to the
       core's side of the off-chip gate coil.
     - s11 row at every corner. -12.64 dB at its worst
       (ss_hot, own extracted netlist), -11.18 dB (ss_cold) on the schematic.
   * - 19
     - The gate coil of Q 30 sat on the die between pad and core, where the
       specification's on-chip coils have Q 10.
     - high
     - Fixed. Lg (3.4 nH, Q 30, its bond wire included) is off chip in the
       bench environment, with a 0.42 pF board capacitor of Q 50 at the
       connector's side. The RF pins are the pads, a drawn 60 um TopMetal2
       octagon (18.85 fF with its feed, ``make pad``) with the kit's ESD
       diodes, on the core's side of Lg. The core's real part behind Cin is
       about 40 ohm and a shunt C only lowers it, so no series-L, shunt-C
       match exists at the pad, and the step down is made on the board
       (Design notes, Input match with the gate coil off chip). Ld went to
       2.6 nH with a 980 ohm load, and the core was redrawn (185.1 um high).
     - s11, gain_min, gain_max and nf rows at the five corners and the four
       crossings, own extracted netlist (``make datasheet``). S11 -12.64 dB
       at worst (ss_hot), -12.31 dB at the crossings; gain 15.63 dB (ff_hot)
       to 19.45 dB (ss_cold), 15.55 dB at ff_hot_low; NF 3.51 dB (ff_hot),
       3.52 dB at ss_hot_bcs. The aims of -14 dB, 16 to 19.3 dB and 3.5 dB
       are missed narrowly and recorded in the README.
   * - 20
     - Common-mode stability rested on the bench's 1 nH vdd wire. With vdd
       through 0.1 nH, K_cm fell below 1.
     - high
     - Fixed. The tail coil is 3.0 nH (Q 10, 1.42 ohm), which holds the
       common-mode gain down, and the replica copies half of the DC lift it
       adds under M1 (Design notes, Common-mode stability on the chip's
       supply networks, Source drop under the replica). Every bond wire has
       a skin-effect loss, Q 20 at 5.5 GHz (bench/bond_wire.spice). Four
       decks re-run the sp bench with vdd through 0.1 or 2 nH and vss
       through 0.5 or 2 nH, under rows of our own at every corner, and a
       planted fault (tail_coil_decimal) must fail one of them. The large
       tail coil costs the model's IIP3 agreement at the cold corners,
       which stands on signoff/pending.
     - k_dm, delta_dm, k_cm and delta_cm rows of the four supply decks at
       the five corners, own extracted netlist (``make datasheet``): K_cm 1.222 at its lowest (vdd 0.1 nH, vss 2 nH,
       ss_cold), 1.482 with 2 nH on both, K_dm 9.18 and abs(delta) 0.938 at
       worst on every deck. The planted fault tail_coil_decimal fails the
       k_cm_vdd0p1_vss2 row.
   * - 21
     - Nothing clamped vdd to vss for the zap that the RF pads' diodes steer
       onto vdd.
     - medium
     - Fixed in the benches, stated for the chip. The kit's sg13g2_IOPadVdd
       (with its RC clamp to iovss) and sg13g2_IOPadVss sit on vdd and vss
       behind the bond wires, with an I/O ring of their own at 3.3 V. moina's
       current is metered at its vdd pin, and the clamp's leakage apart. The
       README and the datasheet (ESD path) say what the chip must place and
       claim no level for the path. No zap was simulated.
     - every row, with the pads' capacitance in; disabled_current row at
       the five corners, 3.9 nA at tt and 0.17 uA at ff_hot, and the clamp's
       leakage beside it, 18 pA at tt and 3.9 nA at ff_hot (function bench,
       own extracted netlist).
   * - 22
     - The bias loops' stability and start-up were claimed, not shown. No
       bench measured the vcas loop, xm2c sat at the edge of saturation
       (-58 mV at ff_hot), one ff_cold mismatch sample had no operating
       point, and start-up was shown only from EN rising with the supply up.
     - high
     - Fixed. Loop-gain benches cut the vcas loop and the replica loop at one
       wire each by Tian's method. The follower moved into a well of its own
       and became four times as wide, a resistor replaced the pull-up PMOS that could not
       stay saturated at ss_cold, and the mirror's cascode went. Start-up
       benches ramp the supply, toggle EN and release vcas from either rail
       (Design notes, Headroom of the bias loops, Loop gain of the bias
       loops, The ff_cold mismatch sample without an operating point).
     - loop_vcas and loop_replica benches at the five corners and in ten
       mismatch samples at tt, own extracted netlist: phase margin 61.7 deg at
       least (vcas loop, ss_cold), gain margin 37.1 dB at least; headroom rows
       of the power bench, 51 mV at least (xm1r, ss_hot); supply_ramp,
       enable_toggle and startup_held benches at the five corners, settled
       1083 ns after the ramp starts, second start-up 384 ns and released
       from vss 381 ns at worst, with no overshoot from the ramp or EN;
       function bench at ff_cold in ten samples, every one started.
   * - 23
     - The crossings ran only ac and noise, so K was never judged there.
     - low
     - Fixed. The sp bench runs at the four crossings under K and
       abs(delta) rows in signoff/moina_crossings.toml.
     - sp bench at the four crossings, own extracted netlist (``make datasheet``): K_dm 9.41 and
       K_cm 1.832 at their lowest (ff_cold_wcs), abs(delta) 0.938 at most.
   * - 24
     - Extraction splits each two-finger M1 and M2 unit into two one-finger
       devices, and the kit counts its 40 ohm gate term in each, so the own
       extracted netlist carries 47.6 ohm a unit against the schematic's
       67.5 ohm.
     - low
     - Stated. The drawn unit feeds each finger from one end through one
       contact and Via1, 73.9 ohm a unit (2.84 ohm a side) from the kit's
       sheet and contact resistances. With that gate resistance NF rises by
       0.04 dB and both NF rows hold. Magic's wire resistors, which no
       netlist of ours carries, add about 0.5 dB more and fail both NF rows,
       which stands on signoff/pending (Design notes, Gate resistance of M1
       and M2 as drawn).
     - noise bench at tt and ff_hot on a copy of the own extracted netlist
       with the drawn gate resistance, on the core before the bias change:
       2.75 and 3.55 dB (2.71 and 3.51 dB without).
   * - 25
     - A bypass NF of 15 dB cannot be met at -6 dB, because a passive path's
       noise factor is its available loss into the tank.
     - high
     - Fixed in the plan before design. The bypass gain window is -3 to
       +3 dB and its NF row 18 dB. The path ends in 800 ohm to vdd behind
       the output switch, which lowers the output's source resistance and so
       the available loss.
     - ac_bypass and noise_bypass benches at the five corners, own
       extracted netlist, Lg 3.35 nH (CI): gain -1.11 dB (ss_hot) to
       +2.74 dB (ff_cold), NF 9.91 dB at tt and 12.24 dB at worst (ss_hot).
   * - 26
     - The off switches load high gain with loss, not only capacitance.
     - high
     - Fixed. Each node that moina_step touches is budgeted as a
       capacitance and a parallel resistance, and each switch sits at the
       signal node with its resistor behind it. The step is a dump pair in
       the core (Design notes, Gain step as a tank shunt), so the tank
       carries only the bypass's 14 um output switch. The dump pair's
       junctions and wiring add 26 fF to d1 and cost 0.3 dB of NF at tt,
       which takes the stretch NF at tt to 3.09 dB against 3 dB. The dump
       pair is on the kit's plain model, whose off units load d1 a little
       more than the RF model's (Design notes, The dump pair's device model
       and the time step), and Lg moved to 3.35 nH for the NF row at the
       ss_hot_bcs crossing.
     - step_load bench at the five corners (moina_step alone): 4.5 fF and
       250 kohm or more at each pin, 8.2 fF and 68 kohm or more at each
       output, 0.02 fF from output to pin. ac, noise and sp at the five
       corners with moina_step present and off, own extracted netlist, Lg
       3.35 nH (CI): every high-gain row met, lowest gain 16.32 dB (ff_hot),
       NF 3.95 dB (ff_hot), K_cm 1.796 (ff_cold); noise at the ss_hot_bcs
       crossing 3.996 dB.
   * - 27
     - The bypass match and linearity rest on the off input pair.
     - high
     - Partly fixed. The match is budgeted with the off core included: with
       the core off the pad keeps its high-gain susceptance and loses its
       conductance, and the path brings back 4.3 mS, so one Lg serves both
       modes (a search of Lg and Cb over both modes is in the design notes;
       3.35 nH since the dump pair's model change). The IIP3 is set by M1's off-state C-V with the gates at
       0 V. Holding the gates in inversion linearizes it but loads the pads
       with the channel, and the row stands on signoff/pending.
     - ac_bypass at the five corners, own extracted netlist (CI): S11
       -12.15 dB at tt, -11.29 dB at worst (ss_cold). iip3_bypass at tt on
       the own extracted netlist (tools/iip3_bypass.toml): +2.26, +6.59 and
       +8.04 dBm at -20, -15 and -10 dBm a tone; tools/bypass_im3.py for the
       estimate from the device tables.
   * - 28
     - Settling read from the supply current cannot show a mode change.
     - medium
     - Fixed. The modes bench times every bias and switch-gate node to
       within 5 mV of its final value and the supply current to within 1% of
       the high-gain current, for each of the six changes, and its tone
       bursts give each mode's gain at the end of its dwell. A continuous
       tone through the sequence is a make target.
     - modes bench at the five corners, own extracted netlist, in CI: every
       change settled within 383 ns (ss_cold, bypass to high gain), 317 ns
       at tt. modes_window at tt (make modes_window, outside CI): tone gains
       18.17, 12.62 and 1.60 dB. make modes_tone has no recorded run
       (signoff/pending).
   * - 29
     - The modes deck would overrun CI.
     - medium
     - Fixed for the modes deck. The slow time step came from the kit's RF
       model on the off dump pair, not from the start-ups. On the plain
       model the modes deck takes about 130 s a corner and runs in CI at the
       five corners. Its tone bursts at tt take 858 s with trapezoidal
       steps, and signoff started them some 19 minutes into CI, which took
       the run to about 35 minutes, so they run outside CI (make
       modes_window) with their rows on signoff/pending. The bypass two-tone
       deck (about 15 minutes a run) stays
       outside CI (tools/iip3_bypass.toml) with its unmet row on
       signoff/pending, and so does the continuous-tone run (make
       modes_tone). Every new bench is timed in the README.
     - The README's CPU table and the CI time of the run on a fresh clone.
   * - 30
     - A reference able to rise above vdd lifts the opened iref pin until
       the vb switch sinks its 100 uA.
     - medium
     - Documented. The iref row asks for compliance ending at vdd.
     - README, Ports and Modes; datasheet, Pins.
   * - 31
     - Gear steps of 4 ps had not converged: halving moved IIP3 by 3.9 dB
       at ss_cold.
     - high
     - Fixed. Trapezoidal two-tone steps of 4 ps, gear compression steps of
       1 ps.
     - time_step bench at ss_cold, two rows of our own.
