# Reader cases

The reader cases are the small R, L, C decks in this folder. tests/cases_build.py runs each through ngspice once a test session, so the reader is checked against what this ngspice writes. No PDK models are used.

| Deck | Files | Circuit |
|---|---|---|
| port_ac.sp | ac.raw | 150 ohm and 0.1 pF across the port, RC load at the output |
| port_noise.sp | noise_spectrum.raw, noise_total.raw | 100 ohm termination split 60/40 in a subcircuit, at 290 K |
| port_sp.sp | sp.raw | lossy coupled four-port, 0.1 to 20 GHz |

The binary files come from `ngspice -b DECK.sp` with a `.spiceinit` holding `set num_threads=1`. The ascii ones are made the same way, with `set filetype=ascii` added as the first line of the `.control` section.
| loop_toy.sp | loop_voltage.raw, loop_current.raw | an inverting amplifier with one pole, output resistance and a resistive feedback load, cut at one wire for the loop-gain bench's two injections |

## Mode sequence

modes.toml is the synthetic sequence that tests/test_modes.py writes into raw
files of the modes benches: the level of each bias node, switch gate and the
supply current in each mode, one time constant per trace, and the gain of each
mode. The levels are close to the schematic's at tt, and every trace settles
exponentially after each change, so the expected settling time of a trace is
its time constant times the log of its step over its band.
