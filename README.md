# moina

moina is a differential low-noise amplifier hard macro for the 5.15 to
5.85 GHz receiver of an IEEE 802.11ac chip on IHP SG13G2. It takes a 100 ohm
differential antenna port and drives the RF pair of an on-chip active mixer.
The core is an inductively source-degenerated cascode pair with cross-coupled
MIM capacitors that neutralize the gate-drain capacitance of the input pair.
A mirror replica of the input stack biases it from a 100 uA reference, and an
enable pin shuts the whole macro down to a few nA.

```
                          vdd
                           |
                Ld_p               Ld_n              lumped, Q 10
                 |                   |
  out_p <--------+   moina_cascode   +--------> out_n    to the mixer RF pair
                 |    M2p     M2n    |  <-- vcas
            d1_p +   moina_neutral   + d1_n          Cn: g_p to d1_n, g_n to d1_p
                 |    M1p     M1n    |
  rf_p -Lg_p- Cin -g_p  moina_input  g_n- Cin -Lg_n- rf_n    Lg lumped, Q 30
                 |                   |
                Ls_p               Ls_n              lumped, Q 10
                 +---------+---------+
                           |
                          vss

  iref, en --> moina_bias --Rb--> g_p, g_n   and   vcas --> M2 gates
```

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| rf_p, rf_n | in | 100 ohm differential, DC 0 | RF pads with the kit's 2 kV ESD diodes; Lg between pad and core |
| out_p, out_n | out | DC at vdd through Ld | to the mixer's coupling capacitors and RF pair |
| iref | in | 100 uA sunk; the pin sits at 0.57 V (ff_hot) to 0.73 V (ss_cold), 0.65 V at tt | the source must stay in saturation up to 0.73 V; opened from vb when en is low |
| en | in | CMOS levels of vdd, high enables | no pull resistor; en low draws a few nA |
| vdd | supply | 1.08 to 1.32 V | one 1 nH bond wire of Q 20 in the benches |
| vss | ground | 0 V | one 1 nH bond wire of Q 20 in the benches |

The iref range is the pin voltage that the power bench prints at each corner
(`signoff sim signoff/moina.toml power --corner CORNER`, schematic). The
bench's reference holds 100 uA within 0.4% up to 0.79 V.

## Results

Every figure below is from `signoff sim signoff/moina.toml BENCH --corner CORNER`
on the schematic with its estimated wire loads, before the core was drawn. The
tt column is 1.2 V and 27 C.
The last column gives the worst of the four other corners and names it. Only
`signoff run` judges the rows, and its last line is the verdict.

| Row | Limit | signoff sim, tt, schematic | signoff sim, worst corner, schematic | Bench |
|---|---|---|---|---|
| S11 over the band | -10 dB at most | -14.56 dB | -12.95 dB (ss_hot) | ac |
| Gain, lowest in the band | 15 dB at least | 16.39 dB | 13.99 dB (ff_hot), missed | ac |
| Gain, highest in the band | 20 dB at most | 18.40 dB | 20.31 dB (ss_cold), missed | ac |
| NF at 5.5 GHz | 4 dB at most, stretch 3 dB at tt | 2.59 dB | 3.44 dB (ss_hot) | noise |
| IIP3, tones at 5.50 and 5.52 GHz | -12 dBm at least | +1.72 dBm | -0.83 dBm (ss_cold) | iip3 |
| K, differential mode | above 1 | 134.4 | 83.7 (ff_cold) | sp |
| abs(delta), differential mode | below 1 | 0.951 | 0.959 (ss_cold) | sp |
| K, common mode | above 1 | 1.124 | 1.116 (ss_cold) | sp |
| abs(delta), common mode | below 1 | 0.731 | 0.743 (ss_cold) | sp |
| K and abs(delta), ten mismatch samples at tt | as above | K_dm 122.4, K_cm 1.123, delta_dm 0.951, delta_cm 0.733 (worst samples) | | sp |
| Supply power, reference branch included | 8 mW at most | 5.90 mW | tt only | power |
| Gain through the whole circuit after EN rises | 15 to 20 dB | 18.05 dB | 15.83 dB (ff_hot) to 19.73 dB (ss_cold) | function |
| Start-up, EN to supply current within 1% | 1000 ns at most | 333 ns | 412 ns (ss_cold) | function |
| Current with EN low, vdd and reference | 10 uA at most | 0.0030 uA | 0.17 uA (ff_hot) | function |

The core draws 2.28 mA a side at tt, and 2.09 to 2.39 mA a side over the
other corners (power bench). The sp bench's supply current (4.818 mA at tt)
equals the ac bench's, so the AC-coupled ports leave the operating point
alone. The largest noise contributors at tt are the input pair (15% a side),
the cascode pair (10% a side) and the load rppd (8% a side), so the kit's
rppd model makes thermal noise (tests/test_kit_noise.py checks it against
4kTR as well).

The gain spread over the corners is not closed yet. The behavioural model,
its IIP3 agreement row and the SFDR stretch row are not built yet. Everything
not met or not built stands in `signoff/pending`, which CI prints.

The core is now drawn (Drawn core, in doc/) and passes DRC and LVS, and
signoff/moina.toml simulates its extracted netlist. The wiring the drawing
adds detunes the input match. At tt the ac bench gives S11 -2.6 dB and a gain
of 7.9 to 14.2 dB, and the noise bench NF 5.35 dB, against -11.9 dB, 15.2 to
18.2 dB and 2.50 dB on the schematic without wire estimates (Design notes,
Wiring load of the drawn core).

## Tools

The project needs:

- `signoff`, the sign-off command of this machine. Only a run whose last line
  is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
  failed is on the pending list.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`.
- Python 3.11 with numpy and scikit-rf (mixed-mode conversion), and pytest for
  the tests (requirements.txt).

## Commands

`make run` installs the Python packages and runs every bench at tt, then
prints the figures and each bench's CPU time. `make check` runs the tests,
draws the core and extracts it, and runs `signoff run` on each configuration
in signoff/. CI (.ci/run) calls `make check`.

`make gds` draws the core into build/gds/moina_core.gds, `make extracted`
writes Magic's netlist of it and our own copy with `pre_layout=1`
(build/extracted/moina_core_own.spice), and `make layout_png` renders
doc/moina_core_layout.png.

Other targets are `make tables` (the gm/ID and fT tables of sg13_lv_nmos in
tables/), `make netlists` (types out the repeated device instances with
spice/repeat.py) and `make crossings` (the ac bench at four crossings of the
specification's ranges, written to doc/crossings.rst, outside CI).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: moina_input, moina_cascode, moina_neutral, moina_bias, moina_core, moina_inductors, moina |
| bench/ | ngspice decks, the bench environment and the RF source |
| layout/ | the gdstk script that draws the core, its PCell step and its plot |
| moina/ | measurement code: raw-file reader, S11 and gain, NF, mixed-mode K and delta, two-tone IIP3, the function sequence |
| tables/ | device tables and their generator |
| signoff/ | the configurations (moina, and moina_core for the drawn core), the locked limits (a copy) and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | design review table, design notes, crossings record, drawn core |

## CPU time

Each bench's CPU time at tt on the schematic, from `make run` on this 8-core
machine:

| Bench | CPU time | Runs in signoff run |
|---|---|---|
| ac | 4 s | 5 corners, and again under the planted fault |
| noise | 4 s | 5 corners |
| sp | 36 s for the tt run and its ten mismatch samples | 5 corners and 10 samples |
| power | 12 s | tt |
| function | 64 s | 5 corners |
| iip3 | 175 s | 5 corners |

A whole CI run (`bash .ci/run` on a fresh clone, empty HOME) took 219 s of
wall time for `make check`, of which `signoff run` took most, with signoff
spreading the runs over the 8 cores. The CI script prints this time as its
last line.
