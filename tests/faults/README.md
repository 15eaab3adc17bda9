# Planted faults

Each patch is a deliberate slip applied by `signoff run` to a copy of the
project. Its first lines say so.

| Patch | Configuration | Slip | Caught by |
|---|---|---|---|
| tail_coil_bypassed.patch | signoff/moina.toml | both Ls coils wired to vss past the tail coil | k_cm row |
| source_coil_loss_decimal.patch | signoff/moina.toml | each source coil's DC resistance typed as 9.14 ohm for 0.914 ohm | model_nf row (model_small_signal bench, own extracted netlist), NF 4.11 dB at ff_hot and 3.17 dB at tt; the model's lowest gain also falls to 14.35 dB at ff_hot |
| tail_coil_decimal.patch | signoff/moina.toml | the tail coil's series inductance typed as 0.23314 nH for 2.3314 nH | k_cm_vdd0p1_vss2 row (sp_vdd0p1_vss2 bench), K_cm 0.65 at ss_cold and 0.70 at ff_cold in trial copies of the bench, own extracted netlist |
| bypass_switch_inverted.patch | signoff/moina.toml | the bypass path's pin-side switches driven by bypass_b, the inverted bypass signal, so they are on in high gain | gain_min row (ac bench): 14.87 dB at tt, 14.30 dB at ss_hot and 13.39 dB at ff_hot in trial copies on the schematic with wire estimates |
| cn_last_column.patch | signoff/moina_core.toml | off-by-one in the spare test of the neutralization array in draw_core.py, which leaves the last spare of each inner row with a floating plate | LVS |
| neutral_same_side.patch | signoff/moina_core.toml | neutralization capacitors tied to their own side's drain in the schematic | LVS |

## Listed miss

The neutralization slip made in the schematic and the drawing alike misses
every row. With two Cn units a side, a quarter of Cgd, it moved S11 at ss_hot
from -16.6 dB to -14.4 dB and the lowest gain to 15.5 dB (ac bench at the
five corners, own extracted netlist with its two units a side rewired in a
trial copy, before the final re-centring). It was the first planted circuit
fault while Cn was six units a side and the s11 row caught it.
