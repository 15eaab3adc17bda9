# moina

moina is a differential low-noise amplifier hard macro for the 5.15 to
5.85 GHz receiver of an IEEE 802.11ac chip on IHP SG13G2. It takes a 100 ohm
differential antenna port and drives the RF pair of an on-chip active mixer.
The core is an inductively source-degenerated cascode pair with cross-coupled
MIM capacitors that neutralize the gate-drain capacitance of the input pair.
A mirror replica of the input stack biases it from a 100 uA reference, and an
enable pin shuts the whole macro down to its leakage and the mode pins'
pull-down current (Modes).

```
                 vdd -- sg13g2_IOPadVdd (RC rail clamp to iovss), on the chip
                  |
                Ld_p               Ld_n              lumped, Q 10
                 |                   |
  out_p <--------+   moina_cascode   +--------> out_n    to the mixer RF pair
                 |    M2p     M2n    |  <-- vcas
            d1_p +   moina_neutral   + d1_n          Cn: g_p to d1_n, g_n to d1_p
                 |    M1p     M1n    |
  rf_p pad -- Cin -- g_p  moina_input  g_n -- Cin -- pad rf_n   pads 18.9 fF and
                 |                   |                          the kit's ESD diodes
                Ls_p               Ls_n              lumped, Q 10
                 +---------+---------+
                           |
                          Lt                 tail coil, 3.0 nH, common mode only
                           |
                          vss -- sg13g2_IOPadVss, on the chip

  off chip, at each RF pin:  port --+-- Lg 3.35 nH, Q 30 --> rf pad
                                    Cb 0.42 pF, Q 50, to ground

  iref, en --> moina_bias --Rb--> g_p, g_n   and   vcas --> M2 gates

  en, step, byp --> moina_step: decoder --> core EN (low in the bypass)
                                        --> dump_b: M3p, M3n gates to vcas in the step
                    bypass path, each side: rf pad -- NMOS -- 1 pF -- PMOS -- out
                                                              |
                                                            800 ohm to vdd
  M3p, M3n (moina_cascode): dump pair, drain vdd, source d1, 28 units a side
```

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| rf_p, rf_n | in | 100 ohm differential through the off-chip match, DC 0 | the RF pads themselves, each a 60 um TopMetal2 octagon (18.9 fF with its feed) with the kit's diodevdd_2kv and diodevss_2kv to vdd and vss |
| out_p, out_n | out | DC at vdd through Ld | to the mixer's coupling capacitors and RF pair |
| iref | in | 100 uA sunk; the pin sits at 0.56 V (ff_hot) to 0.73 V (ss_cold), 0.65 V at tt | the source must stay in saturation up to 0.73 V. Its compliance must end at vdd, or it must be turned off with en. With en low (and in the bypass) the pin is opened, so a source that can rise above vdd lifts the pin until the vb switch conducts, and its current then flows through the macro to vss. |
| en | in | CMOS levels of vdd, high enables | no pull resistor; the current with en low is given under Modes |
| step | in | CMOS levels of vdd, high selects the gain step | weak pull-down (an NMOS 0.15 by 25 um), so that a floating pin means high gain |
| byp | in | CMOS levels of vdd, high selects the RF bypass | weak pull-down as on step; byp wins over step |
| vdd | supply | 1.08 to 1.32 V | the chip puts the kit's sg13g2_IOPadVdd here; one 1 nH bond wire in the benches |
| vss | ground | 0 V | the chip puts the kit's sg13g2_IOPadVss here; one 1 nH bond wire in the benches |

The integrator places the input match on the board, at each RF pin: a gate
coil of 3.35 nH at Q 30 (5.5 GHz) with the RF bond wire counted in it, from
the connector to the pad, and a 0.42 pF capacitor of Q 50 from the connector
side to ground. The core's real part behind Cin is about 40 ohm, and the
pad's shunt capacitance can only lower it, so the step down from 50 ohm is
made on the board (Design notes, Input match with the gate coil off chip).
Gain, S11 and NF are referred to the 100 ohm port before the gate coils.

Every bond wire in the benches (vdd, vss, and the I/O ring's iovdd and iovss)
is 1 nH with a loss that rises as the square root of frequency, Q 20 at
5.5 GHz (bench/bond_wire.spice). Stability holds on other supply networks
too: the sp bench again with vdd through 0.1 or 2 nH and vss through 0.5 or
2 nH, at every corner, by four rows of our own for each (signoff/moina.toml).

### Modes

Two mode pins select a 6 dB gain step and an RF bypass for the receiver's
gain control. The decoder in moina_step is static CMOS with no clock.

| en | step | byp | Mode | Gain at 5.5 GHz |
|---|---|---|---|---|
| 0 | x | x | off | everything off, 3.32 uA at most |
| 1 | 0 | 0 | high gain | about 18 dB, the circuit that the specification's rows judge |
| 1 | 1 | 0 | step | about 6 dB below high gain |
| 1 | x | 1 | bypass | about 2 dB, input still matched |

In the step the dump pair M3 (28 units of M2's device a side, drain on vdd,
source on d1) takes its gates from vss to vcas and shares M1's signal
current with M2 at the same Vgs. The tank keeps its shape, so the step has
the flatness of high gain, and M1 with its match is untouched. In the bypass
the core is off and a switched path runs from each RF pad to its output: a
6 um NMOS at the pad, 1 pF, and a 14 um PMOS at the output with 800 ohm to
vdd behind it. With the core off the pad keeps the susceptance it has in high
gain but loses its conductance, and the path brings back about 4.3 mS, so
the same gate coil matches both modes.

With en, step and byp low the macro draws 4.1 nA at tt and 0.18 uA at ff_hot
from vdd and iref (function bench, extracted; its last recorded run is of the
core before the gain-step version, which had no mode pins). A mode pin driven
high adds the current of its pull-down, so with both pins high the macro
draws 1.91 uA at tt and 3.32 uA at ff_cold, 1.65 uA of it in each pin
(modes_disabled bench, extracted, every code of step and byp). Both figures
hold with a reference whose compliance ends at vdd, as the iref row of the
port table asks.

### ESD path

The RF pads' diodes steer a zap on rf_p or rf_n onto vdd or vss. moina has
no rail clamp of its own. The chip must place the kit's sg13g2_IOPadVdd on
moina's vdd, whose RC-triggered clamp carries the zap from vdd to the I/O
ring's iovss, and the kit's sg13g2_IOPadVss on moina's vss, whose diodes tie
vss to iovss and iovdd. The benches hold both pads behind the bond wires, so
their capacitance and the clamp's leakage are in every figure, and moina's
own current is metered at its vdd pin apart from the clamp's. The path has
not been simulated under a zap. The RF pins' diodes are the cells that the
kit names for 2 kV, and no level is claimed for the path as a whole, which
depends on the chip's ring and clamps.

The iref range is the pin voltage that the power bench prints at each corner
(`signoff sim signoff/moina.toml power --corner CORNER`, own extracted
netlist; the schematic gives the same operating point). The bench's
reference holds 100 uA within 0.4% up to 0.79 V, and delivers 99.84 to
100.15 uA over the five corners.

## Results

### The three modes

Figures at tt and at the worst of the five corners (named), from CI's
`signoff run signoff/moina.toml` on a fresh clone (each bench as
`signoff sim signoff/moina.toml BENCH --corner CORNER`), on the own
extracted netlist of the drawn core with moina_step as its schematic
(moina_step is not drawn yet), Lg 3.35 nH. High gain is judged by the
specification's rows, the step and the bypass by rows of our own. "Not met"
rows stand on signoff/pending.

| Row | High gain | Step | Bypass | Benches |
|---|---|---|---|---|
| S11 over the band, -10 dB at most | -12.98 dB, -12.56 dB (ss_cold) | -11.19 dB, -10.79 dB (ss_cold) | -12.15 dB, -11.29 dB (ss_cold) | ac, ac_step, ac_bypass |
| Gain, lowest in the band (15, 9, -3 dB at least) | 17.75 dB, 16.32 dB (ff_hot) | 11.95 dB, 10.63 dB (ff_hot) | 0.21 dB, -1.11 dB (ss_hot) | the same |
| Gain, highest in the band (20, 14, +3 dB at most) | 18.74 dB, 19.91 dB (ss_cold) | 13.19 dB, 14.43 dB (ss_cold), not met | 2.06 dB, 2.74 dB (ff_cold) | the same |
| NF at 5.5 GHz (4, 6, 18 dB at most) | 3.09 dB, 3.95 dB (ff_hot); the 3 dB stretch at tt is missed | 6.65 dB, 7.66 dB (ff_hot), not met | 9.91 dB, 12.24 dB (ss_hot) | noise, noise_step, noise_bypass |
| IIP3 (-12 dBm, -12 dBm at tt, +10 dBm at least) | +2.40 dBm, +1.18 dBm (ss_cold) | +5.13 dBm at tt | +8.04 dBm at tt, not met, outside CI | model, iip3_step, tools/iip3_bypass.toml |
| Model IIP3 against the transistors' (1.5 dB at most) | 0.82 dB, 1.89 dB (ff_hot), not met | | | model |
| K, differential mode, above 1 | 10.68, 9.56 (ss_cold) | 30.07, 26.94 (ss_cold) | 3.80, 2.96 (ff_cold) | sp, sp_step, sp_bypass |
| abs(delta), differential mode, below 1 | 0.918, 0.938 (ss_cold) | 0.918, 0.938 (ss_cold) | 0.905, 0.927 (ff_cold) | the same |
| K, common mode, above 1 | 1.892, 1.796 (ff_cold) | 2.368, 2.219 (ss_cold) | 4.730, 3.687 (ff_cold) | the same |
| abs(delta), common mode, below 1 | 0.910, 0.928 (ff_cold) | 0.909, 0.928 (ss_cold) | 0.897, 0.918 (ff_cold) | the same |
| Supply current at the operating point | 5.29 mA | 5.49 mA | 0.03 uA | ac, ac_step, ac_bypass |

The ss_hot_bcs crossing gives NF 3.996 dB against the 4 dB row (noise
bench, `signoff sim signoff/moina_crossings.toml`).

| Row of the mode changes | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| Each of the six changes between high gain, step and bypass settled (every bias node and switch gate within 5 mV, supply current within 1% of the high-gain current) | 500 ns at most | 317 ns (bypass to high gain) | 383 ns (ss_cold, bypass to high gain) | modes |
| Gain of a 20 ns tone at the end of each dwell, lowest and highest of each mode | 15 to 20, 9 to 14, -3 to +3 dB | 18.16 to 18.17, 12.62, 1.60 dB | run at tt only | modes_window, outside CI (make modes_window) |
| Current with EN low, vdd, reference and both pins, every code of step and byp | 10 uA at most | 1.91 uA | 3.32 uA (ff_cold), 1.65 uA of it in each pin driven high | modes_disabled |
| Current into a mode pin driven to vdd | 2 uA at most | 0.95 uA | 1.65 uA (ff_cold) | modes_disabled |

The six changes at tt settle in 78 ns (high gain to step), 228 ns (step to
bypass), 317 ns (bypass to high gain), 229 ns (high gain to bypass), 317 ns
(bypass to step) and 41 ns (step to high gain). The longest are the core's
start-ups out of the bypass, 264 ns at ff_cold to 383 ns at ss_cold. The
tone gains sit 0.18 to 0.23 dB below the ac benches' 5.5 GHz figures at tt
(18.35, 12.82 and 1.83 dB).

moina_step adds 4.5 fF and 250 kohm or more at each RF pin and 8.2 fF and
68 kohm or more at each output in high gain, and 0.02 fF from an output to
its pin through the off bypass path (step_load bench, moina_step alone, five
corners), inside the 30 fF, 20 kohm, 10 fF, 10 kohm and 2 fF budgets. The
first run with moina_step present and every switch off, before the modes
were sized, gave 15.42 to 17.07 dB at ff_hot (ac bench, own extracted core
of the last landing, first-cut moina_step with 20 um pin switches). The
gate coil was searched over both modes at once (3.1 to 3.55 nH, Cb 0.36 to
0.50 pF, ac, ac_step and ac_bypass at ss_cold and ff_hot), which gave
3.4 nH and 0.42 pF. With the dump pair on the kit's plain model (Design
notes, The dump pair's device model and the time step) the NF at the
ss_hot_bcs crossing rose to 4.006 dB, and 3.35 nH brings it back to
3.996 dB with every mode's S11 under -10 dB. 3.5 nH would bring the step's
highest gain in but take the bypass S11 to -9.31 dB.

The tables from here on, except the behavioural model's, are those of the
core before the dump pair and moina_step (the last `make datasheet`), and
were not rerun on the present core. Its high-gain figures are in the table above, and CI's
`signoff run` judges every row on it. doc/datasheet.rst was not regenerated
either, so it still describes the core before the gain-step version, and
its pin table lacks step and byp.

Every figure below is from `signoff sim signoff/moina.toml BENCH --corner CORNER`
(`signoff sim signoff/moina_crossings.toml` for the crossings). "Extracted" is
the own extracted netlist of the drawn core (`make extracted`: Magic's netlist
with the kit's `pre_layout=1` on every MOS device), which `signoff run` judges.
"Schematic" is `--schematic -D schematics=build/estimated`, the schematic with
its wire load estimates (`make estimated`). The tt corner is 1.2 V and 27 C;
the worst corner is the worst of the five and is named. The extracted columns
are the runs of `make datasheet`; the schematic columns of ac, noise and sp
are those of `python3 tools/compare.py`, of power one `signoff sim` at tt
(the schematic gives the same operating point), and of IIP3 the two-tone
deck alone (tools/iip3.toml, in `make datasheet`). The function bench was not
run on the schematic with the present bias. Only `signoff run` judges
the rows, and its last line is the verdict.

| Row | Limit | tt, schematic | tt, extracted | worst corner, schematic | worst corner, extracted | Bench |
|---|---|---|---|---|---|---|
| S11 over the band | -10 dB at most | -11.76 dB | -13.23 dB | -11.35 dB (ss_cold) | -12.44 dB (ss_hot) | ac |
| Gain, lowest in the band | 15 dB at least | 17.35 dB | 17.03 dB | 16.00 dB (ff_hot) | 15.70 dB (ff_hot) | ac |
| Gain, highest in the band | 20 dB at most | 18.32 dB | 18.27 dB | 19.39 dB (ss_cold) | 19.34 dB (ss_cold) | ac |
| NF at 5.5 GHz | 4 dB at most, stretch 3 dB at tt | 2.72 dB | 2.72 dB | 3.49 dB (ff_hot) | 3.49 dB (ff_hot) | noise |
| IIP3, tones at 5.50 and 5.52 GHz | -12 dBm at least | +1.84 dBm | +1.42 dBm | -0.33 dBm (ss_cold) | -0.92 dBm (ss_cold) | model (extracted), iip3 deck alone (schematic) |
| K, differential mode | above 1 | 15.36 | 10.30 | 14.89 (ss_cold) | 9.29 (ss_cold) | sp |
| abs(delta), differential mode | below 1 | 0.918 | 0.918 | 0.938 (ss_cold) | 0.938 (ss_cold) | sp |
| K, common mode | above 1 | 1.983 | 1.926 | 1.890 (ff_cold) | 1.838 (ff_cold) | sp |
| abs(delta), common mode | below 1 | 0.910 | 0.910 | 0.928 (ff_cold) | 0.928 (ff_cold) | sp |
| K and abs(delta), ten mismatch samples at tt | as above | | K_dm 10.05, K_cm 1.909, delta_dm 0.918, delta_cm 0.910 (worst samples) | | | sp |
| Model IIP3 against the transistors' | 1.5 dB at most | | 1.12 dB | | 2.67 dB (ff_cold), not met, on signoff/pending | model |
| Supply power, reference branch included | 8 mW at most, tt | 6.76 mW | 6.76 mW | | 5.90 (ss_hot) to 7.69 mW (ff_cold), not a row | power |
| Gain through the whole circuit after EN rises | 15 to 20 dB | not re-run | 17.50 dB | not re-run | 16.26 dB (ff_hot) to 18.75 dB (ss_cold) | function |
| Start-up, EN to supply current within 1% | 1000 ns at most | not re-run | 317 ns | not re-run | 385 ns (ss_cold) | function |
| Current with EN low, vdd and reference | 10 uA at most | not re-run | 0.0041 uA | not re-run | 0.18 uA (ff_hot) | function |

The supply power and the current with EN low are moina's own, metered at its
vdd pin. The rail clamp in the bench's supply pad leaks 18 pA at tt and
3.9 nA at ff_hot with EN low (function bench, extracted), apart from those.

The IIP3 row reads the transistors' two-tone run inside the model bench, on
the extracted netlist, and the schematic column is the same deck run alone.
The IIP3 and model IIP3 figures of this table were made with gear steps of
4 ps, which had been checked against 2 ps on an earlier core only (Design
notes, Two-tone IIP3 and the time step). The present core's are in the
three-mode table and under Behavioural model.

### Stability on other supply networks

The sp bench again with other bond wires on vdd and vss, each wire with the
environment's skin-effect loss, judged by rows of our own at every corner
(K above 1 and abs(delta) below 1 in both modes). Worst over the five
corners, extracted (`make datasheet`):

| vdd wire | vss wire | K, differential mode | abs(delta), differential mode | K, common mode | abs(delta), common mode | Bench |
|---|---|---|---|---|---|---|
| 0.1 nH | 0.5 nH | 9.29 (ss_cold) | 0.938 (ss_cold) | 2.086 (ss_cold) | 0.936 (ff_cold) | sp_vdd0p1_vss0p5 |
| 0.1 nH | 2 nH | 9.29 (ss_cold) | 0.938 (ss_cold) | 1.214 (ss_cold) | 0.935 (ff_cold) | sp_vdd0p1_vss2 |
| 2 nH | 0.5 nH | 9.29 (ss_cold) | 0.938 (ss_cold) | 2.343 (ss_cold) | 0.920 (ff_cold) | sp_vdd2_vss0p5 |
| 2 nH | 2 nH | 9.29 (ss_cold) | 0.938 (ss_cold) | 1.482 (ff_cold) | 0.919 (ff_cold) | sp_vdd2_vss2 |

The schematic was not run on these decks. A stiff vdd with a long vss wire
leaves the least margin, and the planted fault tail_coil_decimal takes K_cm
there below 1 (tests/faults/README.md).

### Crossings

The crossings (`signoff/moina_crossings.toml`: ss hot and ss cold at 1.08 V
with best-case passives, ff cold at 1.32 V with worst-case passives, ff hot at
1.08 V) hold S11, the gain window, NF, K and abs(delta) to the same limits.
Over the four, the extracted core gives S11 -12.28 dB at worst (ff_hot_low),
a gain of 15.52 dB (ff_hot_low) to 19.10 dB (ff_cold_wcs), NF 3.54 dB at
worst (ss_hot_bcs), K_dm 9.41 and K_cm 1.830 at their lowest (ff_cold_wcs)
and abs(delta) 0.938 at most; the schematic gives -10.99 dB, 15.82 to
19.14 dB, 3.55 dB, 14.94 and 1.880 (`make datasheet`).
doc/datasheet.rst (Crossings) has each crossing on both
netlists.

### Mismatch

Over the ten fixed-seed mismatch samples at tt (sp, ac, power and loop
benches, `--samples 10`, extracted, in `make datasheet`) the supply current
spreads from 5.25 to 5.76 mA, the gain from 16.74 to 17.29 dB at its lowest
and 17.98 to 18.53 dB at its highest, S11 from -13.21 to -12.85 dB, and the
power from 6.42 to 7.03 mW. K_dm stays at 10.05 and K_cm at 1.909 or above,
and the loops' phase margins at 67.98 deg (vcas) and 93.08 deg (replica) or
above. The headroom rows judge the corners alone. In the samples M1 keeps
71 mV and the vcas loop 77 mV, while the replica's least device falls to
38 mV in one sample, because its budget is shared (Operating point). One
replica instance sets the whole core current (Design notes, Core current
under the replica ratio).

### Operating point

The power bench (extracted, the schematic gives the same operating point)
gives 2.50 mA a side at tt and 2.45 to 2.57 mA over the other corners and a
replica ratio of 0.944 (ss_hot) to 0.986 (ff_cold). Rows of our own hold
every device of the bias loops, M1, M2 and the vcas follower 50 mV or more
above Vdsat at every corner (power bench, own extracted netlist):

| Device | Least Vds - Vdsat | Row |
|---|---|---|
| M1 | 76 mV (ss_hot) | m1_headroom |
| M2 | 576 mV (ss_hot) | m2_headroom |
| xmpsh, the vcas follower | 711 mV (ff_hot) | vcas_output_headroom |
| xm2c, the PMOS mirror and its NMOS source, the vcas loop | 72 mV (ff_cold, xm2c) | vcas_loop_headroom |
| xm1r and xm2r, the replica | 51 mV (ss_hot, xm1r) | replica_headroom |

xm2r's drain is the reference pin at vb, so the replica's two devices share
about Vgs - 2 Vdsat between them (104 mV at ff_hot), and xrcas sets the split
(Design notes, Headroom of the bias loops). The replica copies half of the DC
lift of M1's sources through the feeds and coils (Design notes, Source drop
under the replica).

### Bias loops

Two loops set the bias: the vcas loop (xm2c compares a copy of M2's current
with the PMOS mirror's and drives vcas through the follower xmpsh) and the
replica loop (the reference's diode connection through xm2r and the switch to
vb). The loop_vcas and loop_replica benches cut each at one wire by Tian's
method and print the unity-gain frequency, phase margin and gain margin,
judged by rows of our own (45 degrees and 10 dB at least) at every corner and
in the ten fixed-seed mismatch samples at tt (own extracted netlist):

| Loop | Phase margin | Gain margin | Unity-gain frequency | Ten samples at tt |
|---|---|---|---|---|
| vcas | 68.5 deg at tt, 61.7 deg at worst (ss_cold) | 43.6 dB at tt, 37.1 dB at worst (ff_cold) | 23.0 to 47.2 MHz | 67.98 deg and 42.10 dB at worst |
| replica | 93.4 deg at tt, 92.8 deg at worst (ss_cold) | 41.6 dB at tt, 41.1 dB at worst (ff_cold) | 77.2 to 111 MHz | 93.08 deg and 41.50 dB at worst |

A 1 uA step into sense (tools/loop_step.toml, outside CI) gives 11.8% of
overshoot at tt and 17.2% at ss_cold, the same as an ac analysis of that
injection. The second-order rule reads 5.2% and 8.5% from the phase margins,
because the loop gain is not a two-pole one (Design notes, Loop gain of the
bias loops).

### Start-up

Start-up is shown from EN (the function bench and a toggle high, low and
high again), from the supply and from either rail of vcas, by rows of our own
at every corner (own extracted netlist):

| Bench | What it does | Row and limit | Worst corner |
|---|---|---|---|
| supply_ramp | 164 s (the same way, at tt) | 5 corners |
| enable_toggle | EN high at 50 ns, low at 1.2 us and high at 1.7 us | current with EN low after it was high 10 uA at most; second start-up 1000 ns at most | 0.198 uA (ff_hot); 384 ns (ss_cold) |
| startup_held | vcas held at vdd or at vss through the operating point and released at 0 | supply current within 1% and vcas within 3 mV of the free start, within 2000 ns | 381 ns from vss (ss_hot), 141 ns from vdd (tt); both end within 1e-8 % of the free start's current |

The supply current rises straight to its final value from the ramp and from
EN, with no overshoot at any corner. Released from vcas held at vss, it peaks
at 16 to 41 mA (ss_hot and ff_cold) before settling (Design notes, Start-up
from the supply, from EN and from either rail). The ff_cold mismatch sample
that had no operating point in the sp bench now converges, and all ten
samples at ff_cold start from EN in the function bench (Design notes, The
ff_cold mismatch sample without an operating point).

### Receiver budget

With the specification's mixer behind it (12 dB NF, +10 dBm IIP3, referred to
100 ohm), moina's NF, gain at 5.5 GHz and IIP3 on the extracted netlist (noise,
ac and model benches at the five corners, `make datasheet`) give a receiver NF
of 4.10 dB at worst (ff_hot) against the 5 dB target and a receiver IIP3 of
-9.59 dBm at worst (ss_cold) against -15 dBm (datasheet, Receiver budget).

### Input network against its aims

The input network was centred to keep S11 at -14 dB or better, the gain
inside 16 to 19.3 dB and NF at 3.5 dB or less at the worst corner. With the
gate coil off chip it misses the S11 and gain aims narrowly while meeting
every limit: S11 -12.44 dB (ss_hot) and -12.28 dB at the crossings, the
lowest gain 15.70 dB (ff_hot) and 15.52 dB (ff_hot_low), the highest
19.34 dB (ss_cold), and NF 3.49 dB (ff_hot) and 3.54 dB (ss_hot_bcs, over its
aim), extracted. Design notes, Input match with the gate coil off chip,
records the search.

### Three netlists

The main rows at tt and at the worst of the five corners on the schematic
with its wire estimates, on Magic's netlist as it comes (`-D own=`, with
`pre_layout=0`) and on the own extracted netlist, from `python3
tools/compare.py` (ac, noise and sp benches at the five corners on each):

| Row | tt, schematic | tt, Magic's netlist | tt, own extracted | worst corner, schematic | worst corner, Magic's netlist | worst corner, own extracted |
|---|---|---|---|---|---|---|
| S11 over the band, dB | -11.8 | -6.6 | -13.2 | -11.3 (ss_cold) | -6.37 (ss_cold) | -12.4 (ss_hot) |
| Gain, lowest in the band, dB | 17.3 | 19.8 | 17 | 16 (ff_hot) | 18.4 (ff_hot) | 15.7 (ff_hot) |
| Gain, highest in the band, dB | 18.3 | 20.8 | 18.3 | 19.4 (ss_cold) | 21.9 (ss_cold) | 19.3 (ss_cold) |
| NF at 5.5 GHz, dB | 2.72 | 2.25 | 2.72 | 3.49 (ff_hot) | 2.94 (ff_hot) | 3.49 (ff_hot) |
| K, differential mode | 15.4 | 9.81 | 10.3 | 14.9 (ss_cold) | 8.77 (ss_cold) | 9.29 (ss_cold) |
| abs(delta), differential mode | 0.918 | 0.918 | 0.918 | 0.938 (ss_cold) | 0.938 (ss_cold) | 0.938 (ss_cold) |
| K, common mode | 1.98 | 1.84 | 1.93 | 1.89 (ff_cold) | 1.73 (ss_cold) | 1.84 (ff_cold) |
| abs(delta), common mode | 0.91 | 0.91 | 0.91 | 0.928 (ff_cold) | 0.928 (ss_cold) | 0.928 (ff_cold) |

Magic's netlist leaves out the in-device gate capacitance that `pre_layout=0`
expects an extractor to add, and its S11 of -6.6 dB shows how much the match
rests on it (Design notes, Own extracted netlist). The match was centred on
the own extracted netlist, and the schematic with its estimates sits 1.5 dB
higher in S11.

### Layout

![moina_core as drawn](doc/moina_core_layout.png)

The drawn core, 200 by 185.1 um (37,022 um2), from `make layout_png`
(layout/plot_core.py on build/gds/moina_core.gds). `signoff run
signoff/moina_core.toml` gives DRC 0 errors, LVS matched and the core current
row (core_op bench) met, and catches both of its planted faults;
`make rules` (layout/rules.py) finds no LU.b or wide-metal spacing violation.
signoff's DRC leaves the antenna rules out (its report notes "antenna rules
are not run"), so `make antenna` runs the kit's antenna deck on the drawn core
as a recorded run outside CI. It finds no violation, and the RF gates, which
carry Cin's bottom plate on Metal5, come closest with a metal to gate ratio
of 139 against 200 (Design notes, Antenna rules). doc/layout.rst describes
the floorplan and the wiring.

### Behavioural model

moina/model.py is the behavioural model: the half circuit's input network
(the board's shunt capacitor Cb at the port with its loss, Lg, the pad, Cin,
the gate shunt, Cgs, the gate resistance, Ls and a transconductance with fT
and a delay), the cascode pole, the tank and the mixer's divider give gain
and S11 against frequency, and the thermal noise of the losses, M1's channel
and a white drain-node term give NF. Each block is fitted at the corner being
judged from one ac and one .noise run of the whole circuit that the bench
makes itself (node voltages and coil currents), and a memoryless cubic
y = a1 x + a3 x^3 is fitted from a single-tone compression sweep at 5.5 GHz
(-20 to -5 dBm in six 2 ns steps). The cubic's two-tone IIP3 is measured
through the same FFT as the transistors'. Design notes (Fitting the
small-signal model, The board capacitor in the model, The cubic and the
compression sweep) give the reasons for each choice.

Two command benches run it (moina/model_bench.py). `model_small_signal`
runs the fit alone and prints the fitted values, the worst residual over
the band (gain, S11 and NF in dB) and the model's gain, S11 and NF, which
four rows of our own in signoff/moina.toml hold to the specification's
limits. `model` adds the compression sweep and the iip3 bench's own
two-tone deck, and prints iip3_error_db and sfdr_db.

The two-tone deck runs with trapezoidal steps held at 4 ps and the
compression deck with gear steps held at 1 ps. A third command bench,
`time_step`, runs both decks again at half their maximum step at ss_cold,
and two rows of our own hold each IIP3 within 0.1 dB of its half-step run.
It prints 0.019 dB for the two-tone deck and 0.003 dB for the compression
deck (`signoff sim signoff/moina.toml time_step --corner ss_cold`, own
extracted netlist). Halving either step moves its IIP3 by 0.02 dB at most
at every corner (Design notes, Two-tone IIP3 and the time step).

Figures of `signoff sim signoff/moina.toml model --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot` on the own extracted netlist of the
present core, Lg 3.35 nH (the model's gain, S11 and NF are those of
`model_small_signal`, which runs the same fit):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Model gain over the band, dB | 17.79 to 18.58 | 19.35 to 19.74 | 16.91 to 17.91 | 18.31 to 19.04 | 16.28 to 17.44 |
| Model S11, worst in the band, dB | -13.29 | -12.94 | -13.42 | -13.00 | -13.68 |
| Model NF at 5.5 GHz, dB | 3.09 | 2.20 | 3.89 | 2.29 | 3.95 |
| Worst residual in the band: gain, S11, NF (dB) | 0.17, 1.25, 0.004 | 0.23, 1.39, 0.002 | 0.11, 1.15, 0.005 | 0.18, 1.23, 0.003 | 0.09, 1.11, 0.005 |
| IIP3 of the cubic, dBm | +1.58 | +1.23 | +2.32 | +0.58 | +1.66 |
| IIP3 of the transistors (same bench), dBm | +2.40 | +1.18 | +2.47 | +2.27 | +3.55 |
| iip3_error_db (model_iip3 row, 1.5 dB at most) | 0.82 | 0.05 | 0.15 | 1.69 | 1.89 |
| sfdr_db in 1 MHz (stretch row, 66 dB at least) | 74.98 | 75.34 | 74.94 | 74.85 | 74.45 |

The S11 residual is largest at the notch of the match, where a small error
in impedance is a large one in dB. The model_iip3 row misses at ff_cold and
ff_hot, where the cubic sits 1.7 to 1.9 dB below the transistors' two-tone
IIP3, and stands on signoff/pending.

## Tools

The project needs:

- `signoff`, the sign-off command of this machine. Only a run whose last line
  is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
  failed is on the pending list.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`.
- Magic and netgen, which `signoff` runs for extraction and LVS, and KLayout
  with the kit's PCells in the Python of `$PYTHON_EXE`, which draws the
  devices of the core.
- Python 3.11 with numpy, scipy, scikit-rf (mixed-mode conversion), gdstk
  (the drawing), matplotlib (the layout plot) and pytest for the tests
  (requirements.txt).

## Commands

`make run` installs the Python packages and runs every bench at tt, then
prints the figures and each bench's CPU time. `make check` runs the tests,
draws the core and extracts it, and runs `signoff run` on each configuration
in signoff/. CI (.ci/run) calls `make check`.

`make gds` draws the core into build/gds/moina_core.gds, `make extracted`
writes Magic's netlist of it and our own copy with `pre_layout=1`
(build/extracted/moina_core_own.spice), and `make layout_png` renders
doc/moina_core_layout.png.

`make rules` runs layout/rules.py, our own measure of the kit's LU.b and
wide-metal spacing rules, on the drawn core; CI runs it. `make estimated`
writes the schematic of the core with its wire load estimates
(spice/moina_core_estimates.spice) to build/estimated, which schematic runs
take with `--schematic -D schematics=build/estimated`.

Other targets, outside CI: `make antenna` (the kit's antenna check on the
drawn core, layout/antenna.py), `signoff sim tools/loop_step.toml loop_step
--corner CORNER` (a small step into the vcas loop, to check the loop bench
against a transient), `make tables` (the gm/ID and fT tables of
sg13_lv_nmos in tables/, and the C-V tables of the bypass), `make netlists` (types out the repeated device
instances with spice/repeat.py), `make crossings` (the ac, noise and sp benches
at the four crossings on both netlists, written to doc/crossings.rst) and
`make cn_sensitivity` (the ac bench at ss_hot with Cn 20% small and large,
written to doc/cn_sensitivity.rst). `python3 tools/compare.py` prints the
three-netlist table of the Results. The mode-change bench (modes) runs in
CI at the five corners. The gain-step version adds `make modes_window` (the
mode sequence with a tone burst at the end of each dwell, at tt),
`make modes_tone` (the sequence with a tone throughout, the envelope at the
mixer gates after each change), `make bypass_slope` (the bypass two-tone
deck at four tone levels) and `make bypass_im3` (the bypass IM3 estimate
from the off-state C-V tables that `make tables` now also writes).

`make touchstone` writes the macro's four-port S-parameters at each corner
(build/touchstone/moina_CORNER.s4p, Touchstone 1.0, ports rf_p, rf_n, out_p
and out_n at 50 ohm, 0.1 to 20 GHz) from the sp bench on the own extracted
netlist, with the mixer input still on the outputs. Any RF tool loads them as
a four-port block; pairing ports 1 with 2 and 3 with 4 gives the mixed-mode
view (in scikit-rf, `Network("moina_tt.s4p").se2gmm(p=2)`).

`make datasheet` regenerates doc/datasheet.rst and its plots
(doc/datasheet_*.png) from fresh `signoff sim` runs of every bench on the
extracted netlist at the five corners, the two-tone deck on the schematic,
the ten mismatch samples, a tone sweep of the two-tone deck at tt, the four
supply-network decks at the five corners and the crossings on both netlists
(tools/datasheet.py), after drawing and extracting the core and redrawing
the layout plot. Its last run took 2856 s of wall time and 14466 s of CPU
time for its simulations with eight signoff jobs, with `python3
tools/compare.py` running beside it for part of that time. It ran as
`python3 tools/datasheet.py` after the prerequisites of `make datasheet`, and
`python3 tools/datasheet.py --reuse` then wrote the document from those runs
after two fixes to the generator. The datasheet is the document for an
integrator: pins, the off-chip match, operating conditions, min, typ and max
over the corners with each figure's source, stability over supply networks,
mismatch, crossings, start-up, the bias loops and their headroom, the ESD path, IIP3 on both netlists, the model's fit, the receiver
budget and how to load the Touchstone files.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: moina_input, moina_cascode, moina_neutral, moina_bias, moina_core, moina_step, moina_inductors, moina |
| bench/ | ngspice decks, the bench environment and the RF source |
| layout/ | the gdstk script that draws the core, its PCell step and its plot, our own rule measures and the antenna check |
| moina/ | measurement code (raw-file reader, S11 and gain, NF, mixed-mode K and delta, two-tone IIP3, the function sequence, the start-up benches, loop gain by Tian's method) and the behavioural model with its benches |
| tables/ | device tables and their generator |
| signoff/ | the configurations (moina, moina_crossings, and moina_core for the drawn core), the locked limits (a copy) and the pending list |
| tests/ | pytest tests, their cases and the planted faults (tests/faults/README.md) |
| tools/ | record runs outside CI: the results table, the three-netlist table, the crossings, the Cn sensitivity, the Touchstone files, the datasheet, and the configurations of the two-tone deck, the loop step, the bypass two-tone, the mode tone bursts and the continuous-tone mode run |
| doc/ | the datasheet and its plots (generated), design review table, design notes, drawn core, crossings and Cn sensitivity records, layout plot |

## CPU time

Each bench's CPU time at tt on the own extracted netlist, from `make run`
(tools/results.py, one ngspice thread a run) on this 8-core machine with
nothing else running:

| Bench | CPU time at tt | Runs in signoff run |
|---|---|---|
| ac | 19 s | 5 corners (moina), 4 crossings (moina_crossings) |
| noise | 24 s | 5 corners, 4 crossings |
| sp | 153 s for the tt run and its ten mismatch samples | 5 corners and 10 samples, and 5 corners again under the planted tail coil fault; 4 crossings (moina_crossings) |
| sp_vdd0p1_vss0p5, sp_vdd0p1_vss2, sp_vdd2_vss0p5, sp_vdd2_vss2 | 13 s each (`time signoff sim signoff/moina.toml sp_vdd0p1_vss0p5 --corner tt`, nothing else running) | 5 corners each, and sp_vdd0p1_vss2 5 corners again under the planted tail coil decimal fault |
| power | 47 s | tt |
| function | 134 s (`/usr/bin/time signoff sim signoff/moina.toml function --corner tt`, with four other runs on the machine) | 5 corners |
| supply_ramp | 302 s (`/usr/bin/time ngspice -b` of the deck that signoff writes at tt, with eight other runs on the machine) | 5 corners |
| enable_toggle | 127 s (the same way, at tt) | 5 corners |
| startup_held | 187 s (the same way, at ff_cold) | 5 corners |
| loop_vcas | 21.5 s (the same way, at tt) | 5 corners and 10 samples |
| loop_replica | 24.7 s (the same way, at tt) | 5 corners and 10 samples |
| iip3 | 545 s (`/usr/bin/time ngspice -b` of a copy of the deck that the model bench writes at tt, the same deck as this bench's, with seven other runs on the machine) | none; the model bench runs its deck, and tools/iip3.toml runs it alone for the datasheet |
| model_small_signal | 23 s (`time signoff sim ... --corner tt`, with other runs on the machine) | 5 corners, and 5 corners again under the planted source coil fault |
| model | about 1090 s of CPU at tt: 545 s for the two-tone deck and 524 s for the compression deck (each timed as the iip3 row), which run side by side; at ss_hot the two-tone deck alone takes 1510 s; the five corners took 41.6 minutes of wall time (`time signoff sim signoff/moina.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`, with other runs on the machine) | 5 corners, 60 minutes allowed a run |
| time_step | 55 minutes of CPU in 24.4 minutes of wall time at ss_cold (`time signoff sim signoff/moina.toml time_step --corner ss_cold`, its four decks side by side, with other runs on the machine) | ss_cold, 60 minutes allowed a run |
| core_op | 8 s (signoff sim signoff/moina_core.toml core_op --corner tt) | 5 corners (moina_core) |
| ac_step, ac_bypass, noise_step, noise_bypass, sp_step, sp_bypass | 53 to 161 s of wall time each at tt (`signoff sim` of the nine ac, noise and sp benches at once, with up to ten runs on the machine) | 5 corners each |
| step_load | under 1 s | 5 corners |
| iip3_step | 512 s at tt (`time signoff sim signoff/moina.toml iip3_step --corner tt`, with other runs on the machine) | tt |
| modes | 129 s at tt, 134 s at ss_cold (the same way, with six other runs on the machine) | 5 corners |
| modes_window | 858 s at tt (the same way, with four other runs on the machine) | outside CI (make modes_window) |
| modes_disabled | 90 to 111 s of wall time | 5 corners |
| iip3_bypass, ac_bypass_nodes | 877 s for iip3_bypass at tt and -10 dBm (`time ngspice -b` of the deck that signoff writes, with seven other runs on the machine) | outside CI (tools/iip3_bypass.toml) |
| modes_tone | not finished: the tone caps the step at a twentieth of a period through the whole 4.3 us, about 470,000 steps, an estimated 2.5 hours at tt | outside CI (make modes_tone) |

A whole CI run (`bash .ci/run` on a fresh clone of commit 2754451, with an
empty HOME and nothing else of ours on the machine) took 2963 s of wall time
for `make check`, past the 30 minutes that CI aims at. `make signoff` runs
moina_core and moina_crossings beside moina, and `signoff run
signoff/moina.toml` took most of the time (2872 s for its spec check and
64 s for the four planted faults). With the decks' earlier steps, and no
time_step bench, CI took 1534 s. Now the model bench at ss_hot runs for
35 minutes beside the other benches, and signoff started time_step
28 minutes in, which then ran for 21 minutes (Design notes, Two-tone IIP3
and the time step). The CI script prints this time as its last line. In that run moina_core and
moina_crossings ended SIGNOFF PASS, and moina SIGNOFF OPEN: 91 of its 94
items met, all four planted faults caught, and model_iip3, gain_max_step and
nf_step missed, each on signoff/pending. The run before it, of the same
benches under the default 30-minute time-out of a run, stopped the model
bench at ss_hot and failed.
