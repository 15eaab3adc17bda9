# Synthetic mode sequence for tests/test_modes.py: the level that each trace of
# the modes bench settles to in each mode, and its time constant after a change

en_rise_ns = 100
dwell_ns = 600
vdd = 1.2
sequence = ["high", "step", "bypass", "high", "bypass", "step", "high"]
# peak EMF of the -40 dBm tone, and the port's share of it
tone_v = 8.944e-3
port_ratio = 0.48

# each trace: EN low, high gain, step, bypass
[levels]
vb = [0.0, 0.632, 0.633, 0.0]
vcas = [0.0, 0.965, 0.958, 0.0]
sense = [0.5, 0.573, 0.569, 0.5]
ncas = [0.0, 0.262, 0.266, 0.0]
pg = [1.2, 0.575, 0.573, 1.2]
rep = [0.06, 0.276, 0.279, 0.06]
rep_s = [0.0, 0.0064, 0.0064, 0.0]
nsrc_s = [0.0, 0.0077, 0.0077, 0.0]
g_p = [0.0, 0.632, 0.633, 1.2]
g_n = [0.0, 0.632, 0.633, 1.2]
vdump = [0.0, 0.0, 0.958, 0.0]
en_core = [0.0, 1.2, 1.2, 0.0]
dump_b = [1.2, 1.2, 0.0, 1.2]
bypass_b = [1.2, 1.2, 1.2, 0.0]
bypass = [0.0, 0.0, 0.0, 1.2]
isupply = [8e-9, 5.26e-3, 5.49e-3, 3e-8]

[tau_ns]
vb = 15
vcas = 25
sense = 30
ncas = 20
pg = 20
rep = 15
rep_s = 15
nsrc_s = 15
g_p = 60
g_n = 60
vdump = 12
en_core = 0.05
dump_b = 0.05
bypass_b = 0.05
bypass = 0.05
isupply = 45

[gain_db]
high = 17.4
step = 11.6
bypass = -0.9
