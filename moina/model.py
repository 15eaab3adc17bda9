"""Behavioural model of moina: the small-signal network, its noise and a memoryless cubic."""

from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import lsq_linear, minimize_scalar, nnls

from .errors import MeasureError
from .tones import F1_HZ, F2_HZ, two_tone

BOLTZMANN = 1.380649e-23
T0 = 290.0
KT0_DBM_HZ = 10 * np.log10(BOLTZMANN * T0 / 1e-3)

# The model is the half circuit of one side, from the port node through the
# off-chip gate coil to the pad, with the board's shunt capacitor at the port
# node. The benches' 1 V differential EMF puts 0.5 V behind 50 ohm on each side.
SOURCE_OHMS = 50.0
EMF = 0.5
PORT_OHMS = 2 * SOURCE_OHMS

BAND_HZ = (5.15e9, 5.85e9)
SPOT_HZ = 5.5e9
SFDR_BANDWIDTH_HZ = 1e6
COMPRESSION_DB = 1.0
# a sweep whose last level compresses less than this shows no usable cubic
LEAST_COMPRESSION_DB = 0.5


@dataclass
class Network:
    """Element values of the half circuit, in SI units."""

    c_b: float        # board shunt capacitor at the connector
    r_b: float        # its loss, in series
    l_g: float        # off-chip gate coil with its bond wire
    r_g: float        # its loss
    c_pad: float      # pad, ESD diodes and input wiring at the pin
    r_feed: float     # pad to Cin wiring
    c_in: float       # input coupling capacitor
    c_shunt: float    # gate to ground: Cgd and Cn in differential mode, wiring
    r_gate: float     # gate resistance in series with Cgs
    c_gs: float
    f_t: float        # g_m / (2 pi c_gs) at DC
    tau: float        # delay of the transconductance
    l_s: float        # degeneration coil, its feed and the tail in differential mode
    r_s: float        # its loss
    f_cascode: float  # pole of the cascode node, g_m2 / (2 pi C_x)
    r_p: float        # tank: parallel loss, load resistor and mixer input
    l_d: float
    c_d: float
    k_mix: float      # coupling divider into the mixer gates
    gamma: float = 0.0     # channel noise factor of M1
    g_excess: float = 0.0  # white noise conductance at the drain: cascode, bias and mixer

    def g_m(self, s):
        return 2 * np.pi * self.f_t * self.c_gs * np.exp(-s * self.tau)


def laplace(frequency):
    return 2j * np.pi * np.asarray(frequency, dtype=float)


# Small-signal equations

def board_branch(net, s):
    return net.r_b + 1 / (s * net.c_b)


def gate_coil(net, s):
    return net.r_g + s * net.l_g


def degeneration(net, s):
    return net.r_s + s * net.l_s


def device_branch(net, s):
    """Impedance from the gate to ground through Cgs and the degeneration."""
    return net.r_gate + 1 / (s * net.c_gs) + degeneration(net, s) * (1 + net.g_m(s) / (s * net.c_gs))


def gate_admittance(net, s):
    return s * net.c_shunt + 1 / device_branch(net, s)


def series_path(net, s):
    """Impedance from the pad into the feed, Cin and the gate."""
    return net.r_feed + 1 / (s * net.c_in) + 1 / gate_admittance(net, s)


def pad_load(net, s):
    return 1 / (s * net.c_pad + 1 / series_path(net, s))


def input_impedance(net, frequency):
    """Impedance at the port node: the board capacitor beside the gate coil and what follows it."""
    s = laplace(frequency)
    return 1 / (1 / board_branch(net, s) + 1 / (gate_coil(net, s) + pad_load(net, s)))


def s11(net, frequency):
    z_in = input_impedance(net, frequency)
    return (z_in - SOURCE_OHMS) / (z_in + SOURCE_OHMS)


def tank(net, s):
    return 1 / (1 / net.r_p + 1 / (s * net.l_d) + s * net.c_d)


def cascode(net, s):
    return 1 / (1 + s / (2 * np.pi * net.f_cascode))


def gain(net, frequency):
    """Voltage at the mixer gates over that at the port node, as the ac bench measures it.
    The board capacitor sits across the port node and does not enter it."""
    s = laplace(frequency)
    v_pad = pad_load(net, s) / (gate_coil(net, s) + pad_load(net, s))
    v_gate = v_pad / series_path(net, s) / gate_admittance(net, s)
    i_drain = net.g_m(s) * v_gate / device_branch(net, s) / (s * net.c_gs)
    return -net.k_mix * tank(net, s) * cascode(net, s) * i_drain


# Noise

def mixer_voltage(net, s, v_source=0, e_board=0, e_coil=0, e_feed=0, e_branch=0, i_channel=0, i_drain=0):
    """Voltage at the mixer gate for sources at each place in the half circuit.

    v_source is the source's EMF, e_board a voltage in series with the board
    capacitor, e_coil one in series with the gate coil, e_feed one in the pad
    to Cin wiring, e_branch one in the device branch (gate or degeneration
    loss), i_channel M1's drain to source noise and i_drain a current into
    the drain node.
    """
    z_branch = device_branch(net, s)

    # source and board capacitor as seen from the port node
    z_board = board_branch(net, s)
    z_port = SOURCE_OHMS * z_board / (SOURCE_OHMS + z_board)
    e_port = (v_source * z_board + e_board * SOURCE_OHMS) / (SOURCE_OHMS + z_board)

    # then the gate coil, as seen from the pad
    z_upstream = z_port + gate_coil(net, s)
    divider = 1 / (1 + s * net.c_pad * z_upstream)
    z_feed = z_upstream * divider + net.r_feed + 1 / (s * net.c_in)
    e_drive = (e_port + e_coil) * divider + e_feed

    v_branch = e_branch + degeneration(net, s) * i_channel
    v_gate = (e_drive / z_feed + v_branch / z_branch) / (1 / z_feed + s * net.c_shunt + 1 / z_branch)
    i_gs = (v_gate - v_branch) / z_branch
    i_out = (net.g_m(s) * i_gs / (s * net.c_gs) + i_channel) * cascode(net, s)
    return -net.k_mix * tank(net, s) * (i_out + i_drain)


def noise_parts(net, frequency, temperature):
    """Output noise densities in V^2/Hz: the source's, the fixed thermal part,
    and what one unit of gamma and of g_excess add."""
    s = laplace(frequency)
    thermal = 4 * BOLTZMANN * temperature
    source = 4 * BOLTZMANN * T0 * SOURCE_OHMS * abs(mixer_voltage(net, s, v_source=1)) ** 2
    fixed = thermal * (net.r_b * abs(mixer_voltage(net, s, e_board=1)) ** 2
                       + net.r_g * abs(mixer_voltage(net, s, e_coil=1)) ** 2
                       + net.r_feed * abs(mixer_voltage(net, s, e_feed=1)) ** 2
                       + (net.r_gate + net.r_s) * abs(mixer_voltage(net, s, e_branch=1)) ** 2
                       + abs(mixer_voltage(net, s, i_drain=1)) ** 2 / net.r_p)
    channel = thermal * abs(net.g_m(0)) * abs(mixer_voltage(net, s, i_channel=1)) ** 2
    excess = thermal * abs(mixer_voltage(net, s, i_drain=1)) ** 2
    return source, fixed, channel, excess


def noise_figure_db(net, frequency, temperature):
    source, fixed, channel, excess = noise_parts(net, frequency, temperature)
    return 10 * np.log10(1 + (fixed + net.gamma * channel + net.g_excess * excess) / source)


# Fit of each block from the node voltages and branch currents of one ac run

@dataclass
class SmallSignalData:
    """Half-circuit phasors of the whole circuit for a 0.5 V EMF behind 50 ohm.

    v_port is the port node before the gate coil and v_rf the pad. i_g is the
    current in the gate coil and i_s that in the degeneration coil. The port's
    own current follows from the EMF and the port voltage, and what it carries
    beyond i_g flows in the board capacitor.
    """

    frequency: np.ndarray
    v_port: np.ndarray
    v_rf: np.ndarray
    v_in: np.ndarray
    v_g: np.ndarray
    v_s: np.ndarray
    v_out: np.ndarray
    v_mix: np.ndarray
    i_g: np.ndarray
    i_s: np.ndarray

    @property
    def i_port(self):
        return (EMF - self.v_port) / SOURCE_OHMS


def linear_fit(columns, target, lower=None):
    """Real coefficients x of target = sum(x_k columns_k) for complex data,
    each at least its lower bound where one is given.

    Returns the coefficients, the rms and the worst residual relative to the target.
    """
    a = np.column_stack(columns)
    stacked = np.vstack([a.real, a.imag])
    wanted = np.concatenate([target.real, target.imag])
    scale = np.abs(stacked).max(axis=0)
    scale[scale == 0] = 1
    if lower is None:
        solution, *_ = np.linalg.lstsq(stacked / scale, wanted, rcond=None)
    else:
        solution = lsq_linear(stacked / scale, wanted, bounds=(np.asarray(lower) * scale, np.inf)).x
    solution = solution / scale
    relative = np.abs(a @ solution - target) / np.abs(target)
    return solution, np.sqrt(np.mean(relative ** 2)), relative.max()


def scalar_search(error, low, high):
    """The value in low..high that minimises error(value), on a grid and then refined."""
    grid = np.linspace(low, high, 81)
    best = grid[np.argmin([error(value) for value in grid])]
    step = grid[1] - grid[0]
    found = minimize_scalar(error, bounds=(max(low, best - step), min(high, best + step)),
                            method="bounded", options={"xatol": 1e-6 * (high - low)})
    return found.x


def positive(name, value):
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"the fit gives {name} = {value:.4g}, which is not a positive element value")
    return value


def fit_network(data):
    """Network of the half circuit fitted block by block, with each block's worst residual."""
    f, s = data.frequency, laplace(data.frequency)
    residuals = {}

    # board capacitor: v_port = (i_port - i_g)(r_b + 1 / (s c_b))
    i_board = data.i_port - data.i_g
    (r_b, elastance), _, residuals["board"] = linear_fit([i_board, i_board / s], data.v_port)
    c_b = 1 / positive("1/c_b", elastance)

    # gate coil: v_port - v_rf = (r_g + s l_g) i_g
    (r_g, l_g), _, residuals["gate_coil"] = linear_fit([data.i_g, s * data.i_g], data.v_port - data.v_rf)

    # The pad's current is not simulated (ngspice gives no branch current of
    # R or C in .ac), so the pad comes from the coupling capacitor, whose
    # current is i_feed = i_g - s c_pad v_rf:
    # v_in - v_g = i_g / (s c_in) - (c_pad / c_in) v_rf
    (elastance, ratio), _, residuals["pad_and_coupling"] = linear_fit([data.i_g / s, -data.v_rf],
                                                                     data.v_in - data.v_g)
    c_in = 1 / positive("1/c_in", elastance)
    c_pad = positive("c_pad / c_in", ratio) * c_in
    i_feed = data.i_g - s * c_pad * data.v_rf

    # feed: v_rf - v_in = r_feed i_feed
    (r_feed,), _, residuals["feed"] = linear_fit([i_feed], data.v_rf - data.v_in)

    # gate node: i_gs = i_feed - s c_shunt v_g, and v_g - v_s = i_gs (r_gate + 1 / (s c_gs))
    def gate_fit(c_shunt):
        i_gs = i_feed - s * c_shunt * data.v_g
        return linear_fit([i_gs, i_gs / s], data.v_g - data.v_s, lower=[0, 0])

    c_shunt = scalar_search(lambda value: gate_fit(value * 1e-15)[1], 0, 1000) * 1e-15
    (r_gate, elastance), _, residuals["gate_node"] = gate_fit(c_shunt)
    c_gs = 1 / positive("1/c_gs", elastance)
    i_gs = i_feed - s * c_shunt * data.v_g

    # degeneration: v_s = (r_s + s l_s) i_s
    (r_s, l_s), _, residuals["degeneration"] = linear_fit([data.i_s, s * data.i_s], data.v_s)

    # transconductance: i_d = i_s - i_gs = g_m exp(-s tau) i_gs / (s c_gs)
    i_d = data.i_s - i_gs
    v_gs = i_gs / (s * c_gs)

    def transconductance_fit(tau):
        return linear_fit([np.exp(-s * tau) * v_gs], i_d)

    tau = scalar_search(lambda value: transconductance_fit(value * 1e-12)[1], -20, 50) * 1e-12
    (g_m,), _, residuals["transconductance"] = transconductance_fit(tau)

    # cascode and tank: -i_d / v_out = (1/r_p + 1/(s l_d) + s c_d)(1 + s / (2 pi f_cascode))
    def tank_fit(f_cascode):
        admittance = -i_d / data.v_out / (1 + s / (2 * np.pi * f_cascode))
        return linear_fit([np.ones_like(s), 1 / s, s], admittance)

    f_cascode = scalar_search(lambda value: tank_fit(value * 1e9)[1], 2, 200) * 1e9
    (g_p, inverse_l_d, c_d), _, residuals["tank"] = tank_fit(f_cascode)

    # mixer coupling: v_mix = k_mix v_out
    (k_mix,), _, residuals["mixer"] = linear_fit([data.v_out], data.v_mix)

    net = Network(
        c_b=c_b, r_b=positive("r_b", r_b),
        l_g=positive("l_g", l_g), r_g=positive("r_g", r_g), c_pad=c_pad,
        r_feed=positive("r_feed", r_feed), c_in=c_in, c_shunt=c_shunt, r_gate=r_gate, c_gs=c_gs,
        f_t=positive("g_m", g_m) / (2 * np.pi * c_gs), tau=tau,
        l_s=positive("l_s", l_s), r_s=positive("r_s", r_s), f_cascode=f_cascode,
        r_p=1 / positive("1/r_p", g_p), l_d=1 / positive("1/l_d", inverse_l_d),
        c_d=positive("c_d", c_d), k_mix=positive("k_mix", k_mix))
    return net, residuals


def fit_noise(net, frequency, nf_db, temperature):
    """gamma and g_excess from the simulated noise figure, by non-negative least squares on F - 1."""
    source, fixed, channel, excess = noise_parts(net, frequency, temperature)
    excess_factor = 10 ** (np.asarray(nf_db) / 10) - 1 - fixed / source
    (gamma, g_excess), _ = nnls(np.column_stack([channel / source, excess / source]), excess_factor)
    return gamma, g_excess


def parameters(net):
    """The fitted values in the units the figures use."""
    units = {"c_b": ("c_b_pf", 1e12), "r_b": ("r_b_ohm", 1),
             "l_g": ("l_g_nh", 1e9), "r_g": ("r_g_ohm", 1), "c_pad": ("c_pad_ff", 1e15),
             "r_feed": ("r_feed_ohm", 1), "c_in": ("c_in_pf", 1e12), "c_shunt": ("c_shunt_ff", 1e15), "r_gate": ("r_gate_ohm", 1),
             "c_gs": ("c_gs_ff", 1e15), "f_t": ("f_t_ghz", 1e-9), "tau": ("tau_ps", 1e12),
             "l_s": ("l_s_nh", 1e9), "r_s": ("r_s_ohm", 1), "f_cascode": ("f_cascode_ghz", 1e-9),
             "r_p": ("r_p_ohm", 1), "l_d": ("l_d_nh", 1e9), "c_d": ("c_d_ff", 1e15),
             "k_mix": ("k_mix", 1), "gamma": ("gamma", 1), "g_excess": ("g_excess_ms", 1e3)}
    return {units[field.name][0]: getattr(net, field.name) * units[field.name][1] for field in fields(net)}


# Memoryless cubic, y = a1 x + a3 x^3, with x the EMF and y the voltage at the mixer gates

@dataclass
class Cubic:
    a1: float
    a3: float

    def __call__(self, x):
        return self.a1 * x + self.a3 * x ** 3

    def fundamental(self, amplitude):
        """Output amplitude at the input frequency for an input of that amplitude."""
        return self.a1 * amplitude + 0.75 * self.a3 * amplitude ** 3

    @property
    def iip3_amplitude(self):
        return np.sqrt(4 / 3 * abs(self.a1 / self.a3))


def available_dbm(amplitude):
    """Available power of an EMF of that peak amplitude behind the 100 ohm port."""
    return 10 * np.log10((np.asarray(amplitude) / np.sqrt(2)) ** 2 / (4 * PORT_OHMS) / 1e-3)


def emf_amplitude(dbm):
    return np.sqrt(2) * np.sqrt(4 * PORT_OHMS * 1e-3 * 10 ** (np.asarray(dbm) / 10))


def fit_cubic(amplitude, fundamental):
    """Cubic from a single-tone sweep, where the gain falls as a1 + 3/4 a3 A^2.

    The levels up to the first one that compresses by 1 dB are used, and the
    sweep must reach at least 0.5 dB. The top levels compress more softly than
    a cubic, so a fifth-order term 5/8 a5 A^4 is fitted beside a1 and a3 and
    then left out of the model; a3 is then the small-signal coefficient that
    sets IM3. Returns the cubic, a5 and the compression of each level in dB.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    fundamental = np.asarray(fundamental, dtype=float)
    if amplitude.size < 4 or amplitude.size != fundamental.size:
        raise MeasureError(f"a compression sweep needs at least 4 levels with one output each, "
                           f"got {amplitude.size} and {fundamental.size}")
    if np.any(np.diff(amplitude) <= 0) or np.any(amplitude <= 0) or np.any(fundamental <= 0):
        raise MeasureError("compression levels must rise and every output must be positive")

    gain = fundamental / amplitude
    compression_db = 20 * np.log10(gain[0] / gain)
    if compression_db.max() < LEAST_COMPRESSION_DB:
        raise MeasureError(f"the sweep never compresses: {compression_db.max():.3f} dB at "
                           f"{available_dbm(amplitude[-1]):.1f} dBm, at least "
                           f"{LEAST_COMPRESSION_DB} dB is needed")
    past = np.nonzero(compression_db >= COMPRESSION_DB)[0]
    used = past[0] + 1 if past.size else amplitude.size
    if used < 4:
        raise MeasureError("fewer than 4 levels lie below 1 dB of compression")

    powers = amplitude[:used] ** 2
    (a1, a3_term, a5_term), *_ = np.linalg.lstsq(np.column_stack([np.ones(used), powers, powers ** 2]),
                                                 gain[:used], rcond=None)
    a3 = a3_term / 0.75
    if a3 * a1 >= 0:
        raise MeasureError("the fitted cubic expands rather than compresses")
    return Cubic(a1, a3), a5_term / 0.625, compression_db


def cubic_two_tone(cubic, pin_dbm=-30.0, samples=1 << 14):
    """IIP3 of the cubic in dBm, measured as the transistors' is: two tones at
    5.50 and 5.52 GHz over one beat period, through the same FFT."""
    beat = 1 / (F2_HZ - F1_HZ)
    time = np.arange(samples + 1) * beat / samples
    amplitude = emf_amplitude(pin_dbm)
    emf = amplitude * (np.sin(2 * np.pi * F1_HZ * time) + np.sin(2 * np.pi * F2_HZ * time))
    iip3, _, _ = two_tone(time, emf, cubic(emf), "model two-tone")
    return iip3


def sfdr_db(iip3_dbm, nf_db, bandwidth_hz=SFDR_BANDWIDTH_HZ):
    """Spurious-free dynamic range from the input noise floor to IIP3."""
    floor_dbm = KT0_DBM_HZ + nf_db + 10 * np.log10(bandwidth_hz)
    return 2 / 3 * (iip3_dbm - floor_dbm)
