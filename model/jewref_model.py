"""Error-and-noise model of jewref driving the switched MDAC load.

The VREF node (capacitance C_node) is fed by the output followers, whose currents are
read from a sweep with their gates held, and loses charge through the sampling switch
into the 2 pF top plate:

    C_node dV/dt  = I_n(V - d_n) - I_p(V - d_p) - s(t) I_sw(V, V_top)
    C_top dV_top/dt = s(t) I_sw(V, V_top)

d_n and d_p are the filtered gates' offsets. Each is kicked through the gate-source
capacitance by a fraction kappa of the VREF step and decays with the filter toward the
replica loop's own correction g of GN:

    dd/dt = kappa dV/dt - (d - g) / tau_f
    dg/dt = -omega_loop (w_n d_n + w_p d_p)

s(t) is the switch's turn-on, 0 to 1, from a transient of the switch and its driver. Small
signal, the top plate settles with tau = (R_SW + R_OUT) C_top once the followers are out of
their large-signal phase.
"""

import math
from dataclasses import dataclass, field

import numpy as np

BAND_V = 0.59e-3
WINDOW_MARGIN_S = 20e-12
OPEN_S = 2e-9
STEP_S = 1e-12


@dataclass
class Parameters:
    vref: float
    supply: float
    iv_volts: np.ndarray
    i_n: np.ndarray
    i_p: np.ndarray
    c_node: float
    c_top: float
    kappa_n: float
    tau_n: float
    kappa_p: float
    tau_p: float
    loop_rate: float
    switch_source: np.ndarray
    switch_top: np.ndarray
    switch_current: np.ndarray
    turnon_time: np.ndarray
    turnon_share: np.ndarray
    edge_to_gate: float
    supply_open: complex = 0j
    supply_vr_open: complex = 0j
    supply_held: complex = 0j
    loop_1mhz: complex = 0j
    vref_per_input_1mhz: complex = 0j
    noise_frequency: np.ndarray = field(default_factory=lambda: np.zeros(0))
    noise_density: np.ndarray = field(default_factory=lambda: np.zeros(0))
    dac_step: float = 0.0

    def slopes(self):
        """Transconductances of the output nmos and pmos at the operating point."""
        gm_n = np.interp(self.vref, self.iv_volts, np.gradient(-self.i_n, self.iv_volts))
        gm_p = np.interp(self.vref, self.iv_volts, np.gradient(self.i_p, self.iv_volts))
        return gm_n, gm_p

    def weights(self):
        gm_n, gm_p = self.slopes()
        return gm_n / (gm_n + gm_p), gm_p / (gm_n + gm_p)

    def r_out(self):
        return 1 / sum(self.slopes())

    def r_switch(self):
        """Small-signal on-resistance at VREF."""
        step = self.switch_at(self.vref, self.vref + 1e-3) - self.switch_at(self.vref, self.vref - 1e-3)
        return -2e-3 / step

    def tau(self):
        return (self.r_switch() + self.r_out()) * self.c_top

    def switch_at(self, source, top):
        """Switch current from VREF into the top plate, interpolated in both voltages."""
        column = [np.interp(top, self.switch_top, row) for row in self.switch_current]
        return np.interp(source, self.switch_source, column)


@dataclass
class Event:
    level: float
    closed: float
    measured: bool


@dataclass
class EventResult:
    index: int
    level: float
    start_offset: float
    end_error: float
    settle_time: float


def settle_time(time, error, start, stop, band=BAND_V):
    """Time from start to the last instant the error is outside the band, or to stop if it
    still is there."""
    inside = (time >= start) & (time <= stop)
    t, e = time[inside], np.abs(error[inside])
    if len(t) < 2:
        raise ValueError("no samples in the window")
    if e[-1] > band:
        return stop - start
    outside = np.nonzero(e > band)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= len(t):
        return t[k] - start
    fraction = (e[k] - band) / (e[k] - e[k + 1])
    return t[k] + fraction * (t[k + 1] - t[k]) - start


class Load:
    """The switch and top plate of the MDAC load, stepped together with the VREF node."""

    def __init__(self, params):
        self.params = params
        self.grid = np.linspace(params.switch_top[0], params.switch_top[-1], 2001)
        self.grid_step = self.grid[1] - self.grid[0]
        self.rows = np.array([np.interp(self.grid, params.switch_top, row) for row in params.switch_current])
        self.weights = params.weights()

    def switch_current(self, v, top):
        position = min(max((top - self.grid[0]) / self.grid_step, 0.0), len(self.grid) - 1.001)
        k = int(position)
        fraction = position - k
        return np.interp(v, self.params.switch_source, self.rows[:, k] * (1 - fraction) + self.rows[:, k + 1] * fraction)

    def event(self, state, level, closed, step=STEP_S):
        """One load period: the switch closes at time zero with the top plate at level and
        opens after closed; the switch stays open if closed is zero. Returns the state
        (V, d_n, d_p, g) at the period's end and the top plate's error against VREF while
        the switch is closed."""
        p = self.params
        w_n, w_p = self.weights
        v, d_n, d_p, g = state
        ramp, ramp_share = p.turnon_time, p.turnon_share
        top = level
        times, errors = [], []
        for n in range(int(round((closed + OPEN_S) / step))):
            t = n * step
            share = 0.0
            if closed > 0:
                share = (np.interp(t, ramp, ramp_share, left=0.0, right=1.0)
                         - np.interp(t - closed, ramp, ramp_share, left=0.0, right=1.0))
            current = share * self.switch_current(v, top) if share > 0 else 0.0
            i_out = np.interp(v - d_n, p.iv_volts, p.i_n) - np.interp(v - d_p, p.iv_volts, p.i_p)
            dv = (i_out - current) / p.c_node
            d_n += (p.kappa_n * dv - (d_n - g) / p.tau_n) * step
            d_p += (p.kappa_p * dv - (d_p - g) / p.tau_p) * step
            g -= p.loop_rate * (w_n * d_n + w_p * d_p) * step
            v += dv * step
            top += current / p.c_top * step
            if t < closed:
                times.append(t + step)
                errors.append(top - p.vref)
        return (v, d_n, d_p, g), np.array(times), np.array(errors)


def simulate(params, events, step=STEP_S):
    """Runs the load events in order from rest and returns a result for each measured one.
    Time zero of an event is its switch gate's half-supply crossing, as in the settle
    bench, whose window closes 20 ps before the next clock edge."""
    load = Load(params)
    state = (params.vref, 0.0, 0.0, 0.0)
    results = []
    for index, event in enumerate(events):
        state, times, errors = load.event(state, event.level, event.closed, step)
        if event.measured:
            stop = event.closed - params.edge_to_gate - WINDOW_MARGIN_S
            results.append(EventResult(index, event.level, event.level - params.vref,
                                       float(np.interp(stop, times, errors)),
                                       settle_time(times, errors, 0.0, stop)))
    return results


def settle_events(pattern):
    """The settle bench's load events from its clock pattern of (level, closed ns) pairs;
    the long ones are measured."""
    return [Event(level, closed * 1e-9, closed > 2.0) for level, closed in pattern]


def worst(results):
    """The worst event of each kind: first rise and fall, and the steady ones after 40
    events from one side."""
    rises = [r for r in results if r.start_offset < 0]
    falls = [r for r in results if r.start_offset > 0]
    if len(rises) < 3 or len(falls) < 3:
        raise ValueError(f"{len(rises)} rising and {len(falls)} falling events, 3 of each expected")
    return {
        "rise": rises[0].settle_time,
        "fall": falls[0].settle_time,
        "rise_steady": max(r.settle_time for r in rises[1:]),
        "fall_steady": max(r.settle_time for r in falls[1:]),
    }


def psrr_db(params):
    """Supply rejection at 1 MHz: the loop-open path into VREF, with the part that reaches
    the amplifier's input taken back by the loop."""
    closed = params.supply_open + params.vref_per_input_1mhz * params.supply_vr_open / (1 + params.loop_1mhz)
    return -20 * math.log10(abs(closed))


def follower_feedthrough_db(params):
    return -20 * math.log10(abs(params.supply_held))


def noise_rms(params, low=1e3, high=1e9):
    f, density = params.noise_frequency, params.noise_density
    inside = (f >= low * 0.999) & (f <= high * 1.001)
    if inside.sum() < 2:
        raise ValueError("noise spectrum does not cover the band")
    power = density[inside] ** 2
    band = f[inside]
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(band))))


def sampled_noise(params, samples, rate, seed):
    """Reference noise at each conversion, with the fitted spectrum folded into the first
    Nyquist band."""
    f, density = params.noise_frequency, params.noise_density
    bins = np.fft.rfftfreq(samples, 1 / rate)
    folded = np.zeros(len(bins))
    images = int(math.ceil(f[-1] / rate)) + 1
    for image in range(images):
        for sign in (1, -1):
            at = np.abs(image * rate + sign * bins)
            if image == 0 and sign == -1:
                continue
            inside = (at >= f[0]) & (at <= f[-1])
            folded[inside] += np.interp(at[inside], f, density ** 2)
    generator = np.random.default_rng(seed)
    width = rate / samples
    spectrum = np.sqrt(folded * width / 4) * (generator.normal(size=len(bins)) + 1j * generator.normal(size=len(bins)))
    spectrum[0] = 0
    return np.fft.irfft(spectrum, samples) * samples


# 10-bit, 250 MS/s pipelined ADC: 1.2 Vpp differential, VREFP 0.8 V and VREFN 0.2 V about a
# 0.5 V common mode, and a 1.5-bit first stage whose caps take VREFP for 2 ns
ADC_BITS = 10
ADC_RATE = 250e6
ADC_SPAN = 1.2
ADC_COMMON = 0.5
RESIDUE_S = 2.0e-9
RECORD = 4096
INPUT_CYCLES = 1021
INPUT_DBFS = -1.0
STEPS_V = np.linspace(0.0, 0.3, 7)
NOISE_SEED = 1
PERIOD_CLOSED_S = 2e-9
UNIT_OFFSET_V = 1e-3


def sndr_db(codes, cycles):
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    return 10 * math.log10(signal / rest)


def event_map(params, step=STEP_S):
    """A load event as a map of the gate state x = (d_n, d_p, g): the reference error at the
    residue instant is E(s) + G x, and the next state is q(s) + M x, for a step s up to
    VREF. M and G come from small offsets of each state alone, with a zero step; without
    an event, the state decays by M_idle."""
    load = Load(params)
    rest = (params.vref, 0.0, 0.0, 0.0)
    errors, kicks = [], []
    for size in STEPS_V:
        state, times, error = load.event(rest, params.vref - size, PERIOD_CLOSED_S, step)
        errors.append(np.interp(RESIDUE_S, times, error))
        kicks.append(state[1:])
    base, base_times, base_error = load.event(rest, params.vref, PERIOD_CLOSED_S, step)
    base_state = base[1:]
    idle_base = load.event(rest, params.vref, 0.0, step)[0][1:]
    w_n, w_p = params.weights()
    gain = np.zeros(3)
    transfer = np.zeros((3, 3))
    idle = np.zeros((3, 3))
    for k in range(3):
        offset = [0.0, 0.0, 0.0]
        offset[k] = UNIT_OFFSET_V
        v0 = params.vref + w_n * offset[0] + w_p * offset[1]
        state, times, error = load.event((v0, *offset), params.vref, PERIOD_CLOSED_S, step)
        gain[k] = (np.interp(RESIDUE_S, times, error) - np.interp(RESIDUE_S, base_times, base_error)) / UNIT_OFFSET_V
        transfer[:, k] = (np.array(state[1:]) - np.array(base_state)) / UNIT_OFFSET_V
        state = load.event((v0, *offset), params.vref, 0.0, step)[0]
        idle[:, k] = (np.array(state[1:]) - np.array(idle_base)) / UNIT_OFFSET_V
    return np.array(errors), np.array(kicks), gain, transfer, idle


def sndr_loss(params, seed=1, step=STEP_S):
    """SNDR of the ideal converter less that with VREFP's settling residue and noise, on a
    coherent sine at -1 dBFS. Only the first stage's reference error is applied; later
    stages see it divided by their gain."""
    errors, kicks, gain, transfer, idle = event_map(params, step)
    n = np.arange(RECORD)
    amplitude = ADC_SPAN / 2 * 10 ** (INPUT_DBFS / 20)
    vin = amplitude * np.sin(2 * math.pi * INPUT_CYCLES * n / RECORD)
    noise = sampled_noise(params, RECORD, ADC_RATE, seed)
    reference = ADC_SPAN / 2
    decision = np.where(vin > reference / 4, 1, np.where(vin < -reference / 4, -1, 0))
    state = np.zeros(3)
    error = np.zeros(RECORD)
    for k in range(RECORD):
        if decision[k] == 0:
            state = idle @ state
            continue
        # the side whose cap goes to VREFP held its half of the input about the common mode
        held = ADC_COMMON + decision[k] * vin[k] / 2
        size = (ADC_COMMON + reference / 2) - held
        residue = np.interp(size, STEPS_V, errors) + gain @ state + noise[k]
        error[k] = -decision[k] * residue / 2
        state = np.array([np.interp(size, STEPS_V, kicks[:, j]) for j in range(3)]) + transfer @ state
    lsb = ADC_SPAN / 2 ** ADC_BITS
    ideal = np.clip(np.round(vin / lsb), -2 ** (ADC_BITS - 1), 2 ** (ADC_BITS - 1) - 1)
    real = np.clip(np.round((vin + error) / lsb), -2 ** (ADC_BITS - 1), 2 ** (ADC_BITS - 1) - 1)
    return sndr_db(ideal, INPUT_CYCLES) - sndr_db(real, INPUT_CYCLES), sndr_db(ideal, INPUT_CYCLES), error
