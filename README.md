# moina

moina is a differential low-noise amplifier hard macro for the 5.15 to
5.85 GHz receiver of an IEEE 802.11ac chip on IHP SG13G2. It takes a 100 ohm
differential antenna port and drives the RF pair of an on-chip active mixer.
The core is an inductively source-degenerated cascode pair with cross-coupled
MIM capacitors that neutralize the gate-drain capacitance of the input pair.
A mirror replica of the input stack biases it from a 100 uA reference, and an
enable pin shuts the whole macro down to a few nA.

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

  off chip, at each RF pin:  port --+-- Lg 3.4 nH, Q 30 --> rf pad
                                    Cb 0.42 pF, Q 50, to ground

  iref, en --> moina_bias --Rb--> g_p, g_n   and   vcas --> M2 gates
```

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| rf_p, rf_n | in | 100 ohm differential through the off-chip match, DC 0 | the RF pads themselves, each a 60 um TopMetal2 octagon (18.9 fF with its feed) with the kit's diodevdd_2kv and diodevss_2kv to vdd and vss |
| out_p, out_n | out | DC at vdd through Ld | to the mixer's coupling capacitors and RF pair |
| iref | in | 100 uA sunk; the pin sits at 0.56 V (ff_hot) to 0.73 V (ss_cold), 0.65 V at tt | the source must stay in saturation up to 0.73 V; opened from vb when en is low |
| en | in | CMOS levels of vdd, high enables | no pull resistor; en low draws a few nA |
| vdd | supply | 1.08 to 1.32 V | the chip puts the kit's sg13g2_IOPadVdd here; one 1 nH bond wire in the benches |
| vss | ground | 0 V | the chip puts the kit's sg13g2_IOPadVss here; one 1 nH bond wire in the benches |

The integrator places the input match on the board, at each RF pin: a gate
coil of 3.4 nH at Q 30 (5.5 GHz) with the RF bond wire counted in it, from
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

Every figure below is from `signoff sim signoff/moina.toml BENCH --corner CORNER`
(`signoff sim signoff/moina_crossings.toml` for the crossings). "Extracted" is
the own extracted netlist of the drawn core (`make extracted`: Magic's netlist
with the kit's `pre_layout=1` on every MOS device), which `signoff run` judges.
"Schematic" is `--schematic -D schematics=build/estimated`, the schematic with
its wire load estimates (`make estimated`). The tt corner is 1.2 V and 27 C;
the worst corner is the worst of the five and is named. Only `signoff run`
judges the rows, and its last line is the verdict.

| Row | Limit | tt, schematic | tt, extracted | worst corner, schematic | worst corner, extracted | Bench |
|---|---|---|---|---|---|---|
| S11 over the band | -10 dB at most | -14.09 dB | -16.30 dB | -13.87 dB (ss_hot) | -16.12 dB (ss_hot) | ac |
| Gain, lowest in the band | 15 dB at least | 16.90 dB | 17.42 dB | 15.90 dB (ff_hot) | 16.36 dB (ff_hot) | ac |
| Gain, highest in the band | 20 dB at most | 18.20 dB | 18.11 dB | 19.35 dB (ss_cold) | 19.21 dB (ss_cold) | ac |
| NF at 5.5 GHz | 4 dB at most, stretch 3 dB at tt | 2.65 dB | 2.65 dB | 3.39 dB (ff_hot) | 3.39 dB (ff_hot) | noise |
| IIP3, tones at 5.50 and 5.52 GHz | -12 dBm at least | +2.22 dBm | +2.38 dBm | +1.50 dBm (ss_cold) | +1.38 dBm (ss_cold) | iip3 |
| K, differential mode | above 1 | 17.28 | 11.38 | 16.89 (ss_hot) | 10.46 (ss_cold) | sp |
| abs(delta), differential mode | below 1 | 0.911 | 0.911 | 0.932 (ss_cold) | 0.932 (ss_cold) | sp |
| K, common mode | above 1 | 1.110 | 1.091 | 1.100 (ss_hot) | 1.081 (ss_hot) | sp |
| abs(delta), common mode | below 1 | 0.793 | 0.793 | 0.812 (ss_cold) | 0.812 (ss_cold) | sp |
| K and abs(delta), ten mismatch samples at tt | as above | | K_dm 11.22, K_cm 1.090, delta_dm 0.911, delta_cm 0.793 (worst samples) | | | sp |
| Supply power, reference branch included | 8 mW at most, tt | 6.39 mW | 6.39 mW | | 5.64 (ss_hot) to 7.16 mW (ff_cold), not a row | power |
| Gain through the whole circuit after EN rises | 15 to 20 dB | 17.84 dB | 17.90 dB | 16.69 dB (ff_hot) to 18.88 dB (ss_cold) | 16.73 dB (ff_hot) to 18.98 dB (ss_cold) | function |
| Start-up, EN to supply current within 1% | 1000 ns at most | 213 ns | 246 ns | 377 ns (ss_hot) | 390 ns (ss_hot) | function |
| Current with EN low, vdd and reference | 10 uA at most | 0.0039 uA | 0.0039 uA | 0.17 uA (ff_hot) | 0.17 uA (ff_hot) | function |

Both IIP3 columns are from the iip3 bench as it is now (3 ns of settling
before the 50 ns beat), run at the five corners by `make datasheet`; the
datasheet (doc/datasheet.rst, Linearity) gives every corner on both netlists.

With the specification's mixer behind it (12 dB NF, +10 dBm IIP3, referred to
100 ohm), moina's NF, gain at 5.5 GHz and IIP3 on the extracted netlist (noise,
ac and iip3 benches at the five corners, `make datasheet`) give a receiver NF
of 3.95 dB at worst (ff_hot) against the 5 dB target and a receiver IIP3 of
-9.54 dBm at worst (ss_cold) against -15 dBm (datasheet, Receiver budget).

The crossings (`signoff/moina_crossings.toml`: ss hot and ss cold at 1.08 V
with best-case passives, ff cold at 1.32 V with worst-case passives, ff hot at
1.08 V) hold S11, the gain window and NF to the same limits. Over the four, the
extracted core gives S11 -14.69 dB at worst (ff_cold_wcs), a gain of 16.33 dB
(ss_hot_bcs) to 18.97 dB (ff_cold_wcs) and NF 3.40 dB at worst (ss_hot_bcs);
the schematic gives -13.21 dB, 15.80 to 19.11 dB and 3.41 dB. doc/crossings.rst
has each crossing (`make crossings`).

Over the ten fixed-seed mismatch samples at tt (ac and power benches,
`--samples 10`, extracted) the supply current spreads from 4.79 to 5.46 mA,
the gain from 17.13 to 17.55 dB at its lowest and 17.72 to 18.29 dB at its
highest, S11 from -16.63 to -15.54 dB, and the power from 5.87 to 6.67 mW.
One replica instance sets the whole core current (Design notes, Core current
under the replica ratio).

The power bench (extracted) gives 2.48 mA a side at tt and 2.45 to 2.52 mA
over the other corners, a replica ratio of 0.943 (ss_hot) to 0.969
(ff_cold), and these saturation margins (Vds - Vdsat): M1 88 mV (ff_hot) to
118 mV (ss_cold), M2 0.54 to 0.83 V, the vcas follower 0.67 to 0.93 V. The
vcas loop's sensing device xm2c sits at the edge of saturation (-55 to
+57 mV), where it still compares currents.

### Three netlists

The main rows at tt and at the worst of the five corners on the schematic
with its wire estimates, on Magic's netlist as it comes (`-D own=`, with
`pre_layout=0`) and on the own extracted netlist, from `python3
tools/compare.py` (ac, noise and sp benches at the five corners on each):

| Row | tt, schematic | tt, Magic's netlist | tt, own extracted | worst corner, schematic | worst corner, Magic's netlist | worst corner, own extracted |
|---|---|---|---|---|---|---|
| S11 over the band, dB | -14.1 | -7.18 | -16.3 | -13.9 (ss_hot) | -7.04 (ss_hot) | -16.1 (ss_hot) |
| Gain, lowest in the band, dB | 16.9 | 16 | 17.4 | 15.9 (ff_hot) | 15.1 (ff_hot) | 16.4 (ff_hot) |
| Gain, highest in the band, dB | 18.2 | 19.8 | 18.1 | 19.3 (ss_cold) | 20.8 (ss_cold) | 19.2 (ss_cold) |
| NF at 5.5 GHz, dB | 2.65 | 2.16 | 2.65 | 3.39 (ff_hot) | 2.81 (ff_hot) | 3.39 (ff_hot) |
| K, differential mode | 17.3 | 10.7 | 11.4 | 16.9 (ss_hot) | 9.79 (ss_cold) | 10.5 (ss_cold) |
| abs(delta), differential mode | 0.911 | 0.911 | 0.911 | 0.932 (ss_cold) | 0.932 (ss_cold) | 0.932 (ss_cold) |
| K, common mode | 1.11 | 1.08 | 1.09 | 1.1 (ss_hot) | 1.04 (ff_cold) | 1.08 (ss_hot) |
| abs(delta), common mode | 0.793 | 0.793 | 0.793 | 0.812 (ss_cold) | 0.812 (ss_cold) | 0.812 (ss_cold) |

Magic's netlist leaves out the in-device gate capacitance that `pre_layout=0`
expects an extractor to add, and its S11 of -7.2 dB shows how much the match
rests on it (Design notes, Own extracted netlist).

### Layout

![moina_core as drawn](doc/moina_core_layout.png)

The drawn core, 200 by 167.8 um (33,562 um2), from `make layout_png`
(layout/plot_core.py on build/gds/moina_core.gds). `signoff run
signoff/moina_core.toml` gives DRC 0 errors, LVS matched and the core current
row (core_op bench) met, and catches both of its planted faults;
`make rules` (layout/rules.py) finds no LU.b or wide-metal spacing violation.
doc/layout.rst describes the floorplan and the wiring.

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

Figures of `signoff sim signoff/moina.toml model --corner CORNER` on the own
extracted netlist (the model's gain, S11 and NF are those of
`model_small_signal`, which runs the same fit):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Model gain over the band, dB | 17.21 to 18.05 | 18.13 to 19.18 | 17.07 to 17.96 | 17.13 to 17.81 | 16.20 to 16.84 |
| Model S11, worst in the band, dB | -16.05 | -16.24 | -15.90 | -15.82 | -15.82 |
| Model NF at 5.5 GHz, dB | 2.65 | 1.90 | 3.25 | 2.04 | 3.39 |
| Worst residual in the band: gain, S11, NF (dB) | 0.21, 2.25, 0.004 | 0.23, 2.39, 0.003 | 0.21, 2.17, 0.006 | 0.18, 2.33, 0.003 | 0.16, 2.13, 0.005 |
| IIP3 of the cubic, dBm | +2.96 | +2.16 | +2.85 | +2.73 | +3.56 |
| IIP3 of the transistors (same bench), dBm | +2.38 | +1.38 | +2.36 | +2.28 | +3.23 |
| iip3_error_db (model_iip3 row, 1.5 dB at most) | 0.58 | 0.78 | 0.49 | 0.45 | 0.33 |
| sfdr_db in 1 MHz (stretch row, 66 dB at least) | 76.19 | 76.15 | 75.71 | 76.45 | 76.10 |

The S11 residual is largest at the deep null of S11 (near -28 dB), where a
small error in impedance is a large one in dB. At tt the worst S11 of model
and circuit, at the band edges, agree within 0.25 dB.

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

Other targets, outside CI: `make tables` (the gm/ID and fT tables of
sg13_lv_nmos in tables/), `make netlists` (types out the repeated device
instances with spice/repeat.py), `make crossings` (the ac and noise benches
at the four crossings on both netlists, written to doc/crossings.rst) and
`make cn_sensitivity` (the ac bench at ss_hot with Cn 20% small and large,
written to doc/cn_sensitivity.rst). `python3 tools/compare.py` prints the
three-netlist table of the Results.

`make touchstone` writes the macro's four-port S-parameters at each corner
(build/touchstone/moina_CORNER.s4p, Touchstone 1.0, ports rf_p, rf_n, out_p
and out_n at 50 ohm, 0.1 to 20 GHz) from the sp bench on the own extracted
netlist, with the mixer input still on the outputs. Any RF tool loads them as
a four-port block; pairing ports 1 with 2 and 3 with 4 gives the mixed-mode
view (in scikit-rf, `Network("moina_tt.s4p").se2gmm(p=2)`).

`make datasheet` regenerates doc/datasheet.rst and its plots
(doc/datasheet_*.png) from fresh `signoff sim` runs of every bench on the
extracted netlist at the five corners, the iip3 bench on the schematic, the
ten mismatch samples, a tone sweep of the iip3 bench at tt and the crossings
on both netlists (tools/datasheet.py), after drawing and extracting the core
and redrawing the layout plot. Its last run took 3645 s of wall time and 20146 s of
CPU time with eight signoff jobs, with up to five other simulations on the
machine for most of it. The datasheet is the document for an integrator: pins,
operating conditions, min, typ and max over the corners with each figure's
source, mismatch, crossings, start-up, IIP3 on both netlists, the model's
fit, the receiver budget and how to load the Touchstone files.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: moina_input, moina_cascode, moina_neutral, moina_bias, moina_core, moina_inductors, moina |
| bench/ | ngspice decks, the bench environment and the RF source |
| layout/ | the gdstk script that draws the core, its PCell step and its plot |
| moina/ | measurement code (raw-file reader, S11 and gain, NF, mixed-mode K and delta, two-tone IIP3, the function sequence) and the behavioural model with its benches |
| tables/ | device tables and their generator |
| signoff/ | the configurations (moina, moina_crossings, and moina_core for the drawn core), the locked limits (a copy) and the pending list |
| tests/ | pytest tests, their cases and the planted faults (tests/faults/README.md) |
| tools/ | record runs outside CI: the results table, the three-netlist table, the crossings, the Cn sensitivity, the Touchstone files and the datasheet |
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
| function | 292 s | 5 corners |
| iip3 | 619 s (`/usr/bin/time ngspice -b` of the deck that the model bench writes at tt, the same deck as this bench's, with seven other runs on the machine) | none; the model bench runs its deck, and tools/iip3.toml runs it alone for the datasheet |
| model_small_signal | 23 s (`time signoff sim ... --corner tt`, with other runs on the machine) | 5 corners, and 5 corners again under the planted source coil fault |
| model | 1306 s of CPU in 1279 s of wall time (`/usr/bin/time signoff sim signoff/moina.toml model --corner tt`, its three decks side by side, with up to fifteen other runs on the machine) | 5 corners |
| core_op | 8 s (signoff sim signoff/moina_core.toml core_op --corner tt) | 5 corners (moina_core) |

A whole CI run (`bash .ci/run` on a fresh clone, with an empty HOME and
nothing else of ours on the machine) took 2239 s of wall time for
`make check`, 439 s over the 30 minutes that CI aims at, with signoff
spreading the runs over the 8 cores (2113 s for the run before it, with the
same benches). `signoff run signoff/moina.toml` took most of it (2077 s for
its spec check and 54 s for the planted faults). The
two 4 ps two-tone runs at each corner (iip3 and model) are most of that; the
two-tone settings tried either saved 3 to 7% of a run or moved IIP3 by
0.06 dB or more (Design notes, CI time with the model bench). The CI script
prints this time as its last line. In that run moina, moina_core and
moina_crossings each ended SIGNOFF PASS, with all 23 rows met, model_iip3
and the SFDR stretch row included, and both planted faults of moina caught.
signoff/pending is empty.
