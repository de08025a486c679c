"""Error-and-noise model of jewref driving the switched MDAC load.

The VREF node (capacitance C_node) is fed by the output followers, whose currents are
read from a sweep with their gates held, and loses charge through the sampling switch
into the top plate:

    C_node dV/dt  = I_n(V - d_n) - I_p(V - d_p) - I_sw(g(t), V, V_top) + q_v'(t)
    C_top dV_top/dt = I_sw(g(t), V, V_top) + q_top'(t)

I_sw is the switch's static current at its gate voltage g(t), which follows the recorded
closing and opening of the switch, and q_v and q_top are the charges that those gate edges
push into VREF and the top plate. C_node and C_top are taken with the switch closed and
the precharge off, as during an event.

d_n and d_p are the filtered gates' offsets, the response of the output gates to VREF with
the replica loop closed. Each is a fit of that transfer with fixed real poles,

    d(s) = (D + sum_k r_k / (1 + s tau_k)) (V(s) - V_REF),

so the kick through the gate-source capacitance, the gate filters, the movement of GN and
the loop's correction all come from the one block run.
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
    gate_taus: np.ndarray
    gate_direct: np.ndarray
    gate_residues: np.ndarray
    switch_gate: np.ndarray
    switch_source: np.ndarray
    switch_across: np.ndarray
    switch_current: np.ndarray
    edge_time: np.ndarray
    edge_gate: np.ndarray
    edge_top: np.ndarray
    edge_source: np.ndarray
    edge_closed: float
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

    def r_out(self):
        return 1 / sum(self.slopes())

    def r_switch(self):
        """Small-signal on-resistance at VREF with the gate where the closed switch holds it."""
        gate = np.interp(self.edge_closed / 2, self.edge_time, self.edge_gate)
        step = self.switch_at(gate, self.vref, self.vref + 1e-3) - self.switch_at(gate, self.vref, self.vref - 1e-3)
        return -2e-3 / step

    def tau(self):
        return (self.r_switch() + self.r_out()) * self.c_top

    def switch_at(self, gate, source, top):
        """Switch current from VREF into the top plate, interpolated in the gate voltage, VREF
        and the voltage across the switch."""
        rows = [[np.interp(top - source, self.switch_across, row) for row in plane] for plane in self.switch_current]
        column = [np.interp(source, self.switch_source, row) for row in rows]
        return float(np.interp(gate, self.switch_gate, column))

    def kick_charges(self):
        """Charge pushed into the top plate and into VREF by the closing edge alone."""
        closing = self.edge_time < self.edge_closed / 2
        t = self.edge_time[closing]

        def charge(current):
            return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(t)))

        return charge(self.edge_top[closing]), charge(self.edge_source[closing])

    def gate_step(self, t):
        """Offsets of GNF and GPF a time t after a unit step of VREF."""
        t = np.atleast_1d(t)[:, None]
        rise = 1 - np.exp(-t / self.gate_taus)
        return self.gate_direct + rise @ self.gate_residues.T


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
    """The switch and top plate of the MDAC load, stepped together with the VREF node and the
    output gates."""

    ACROSS_POINTS = 1801

    def __init__(self, params):
        self.params = p = params
        self.across = np.linspace(p.switch_across[0], p.switch_across[-1], self.ACROSS_POINTS)
        self.across_step = self.across[1] - self.across[0]
        self.rows = np.array([[np.interp(self.across, p.switch_across, row) for row in plane]
                              for plane in p.switch_current])
        self.gate_index = np.arange(len(p.switch_gate), dtype=float)
        self.edges = {}

    def start(self):
        """The state at rest: VREF at its operating point and the gate filters settled."""
        return self.params.vref, np.zeros((2, len(self.params.gate_taus)))

    def switch_current(self, gate, v, top):
        position = min(max((top - v - self.across[0]) / self.across_step, 0.0), len(self.across) - 1.001)
        k = int(position)
        fraction = position - k
        level = np.interp(gate, self.params.switch_gate, self.gate_index)
        j = min(int(level), len(self.gate_index) - 2)
        share = level - j
        near = self.rows[j:j + 2, :, k] * (1 - fraction) + self.rows[j:j + 2, :, k + 1] * fraction
        column = near[0] * (1 - share) + near[1] * share
        return np.interp(v, self.params.switch_source, column)

    def edge(self, closed, step):
        """Gate voltage and edge currents at each step of a period with the switch closed for
        closed, from the clock edge. The recorded closing is followed by the recorded opening,
        moved to this period's own length; a period with closed zero keeps the switch open."""
        key = (round(closed / step), step)
        if key not in self.edges:
            p = self.params
            count = int(round((closed + OPEN_S) / step))
            t = np.arange(count) * step - p.edge_to_gate
            if closed > 0:
                split = p.edge_closed / 2
                u = np.where(t < split, t, np.maximum(split, t - (closed - p.edge_closed)))
                gate = np.interp(u, p.edge_time, p.edge_gate)
                top = np.interp(u, p.edge_time, p.edge_top, left=0.0, right=0.0)
                source = np.interp(u, p.edge_time, p.edge_source, left=0.0, right=0.0)
            else:
                gate = np.full(count, p.edge_gate[0])
                top = source = np.zeros(count)
            self.edges[key] = (t, gate, top, source)
        return self.edges[key]

    def event(self, state, level, closed, step=STEP_S):
        """One load period from its clock edge: the switch's gate crosses half the supply at
        time zero with the top plate at level, and the clock falls closed after its rise; the
        switch stays open if closed is zero. Returns the state (V, gate filter states) at the
        period's end, and the top plate's error against VREF from time zero while the clock
        is high."""
        p = self.params
        v, filters = state
        filters = filters.copy()
        alpha = 1 - np.exp(-step / p.gate_taus)
        d_n, d_p = p.gate_direct * (v - p.vref) + np.sum(p.gate_residues * filters, axis=1)
        top = level
        times, errors = [], []
        for t, gate, q_top, q_source in zip(*self.edge(closed, step)):
            current = self.switch_current(gate, v, top) if closed > 0 else 0.0
            i_out = np.interp(v - d_n, p.iv_volts, p.i_n) - np.interp(v - d_p, p.iv_volts, p.i_p)
            v += (i_out - current + q_source) / p.c_node * step
            top += (current + q_top) / p.c_top * step
            offset = v - p.vref
            filters += (offset - filters) * alpha
            d_n, d_p = p.gate_direct * offset + np.sum(p.gate_residues * filters, axis=1)
            if 0 <= t < closed - p.edge_to_gate:
                times.append(t + step)
                errors.append(top - p.vref)
        return (v, filters), np.array(times), np.array(errors)


def simulate(params, events, step=STEP_S):
    """Runs the load events in order from rest and returns a result for each measured one.
    Time zero of an event is its switch gate's half-supply crossing, as in the settle
    bench, whose window closes 20 ps before the next clock edge."""
    load = Load(params)
    state = load.start()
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


def flat(state, vref):
    v, filters = state
    return np.concatenate([[v - vref], filters.ravel()])


def event_map(params, step=STEP_S):
    """A load event as a map of the state x (VREF's offset and the gate filter states): the
    reference error at the residue instant is E(s) + G x, and the next state is q(s) + M x,
    for a step s up to VREF. M and G come from a small offset of each state alone, with a
    zero step; without an event, the state moves by M_idle."""
    load = Load(params)
    rest = load.start()
    shape = rest[1].shape
    # the residue is read when the clock falls, before the opening edge reaches the plate
    instant = RESIDUE_S - params.edge_to_gate
    errors, kicks = [], []
    for size in STEPS_V:
        state, times, error = load.event(rest, params.vref - size, PERIOD_CLOSED_S, step)
        errors.append(np.interp(instant, times, error))
        kicks.append(flat(state, params.vref))
    base, base_times, base_error = load.event(rest, params.vref, PERIOD_CLOSED_S, step)
    base_residue = np.interp(instant, base_times, base_error)
    idle_base = flat(load.event(rest, params.vref, 0.0, step)[0], params.vref)
    count = 1 + rest[1].size
    gain = np.zeros(count)
    transfer = np.zeros((count, count))
    idle = np.zeros((count, count))
    for k in range(count):
        offset = np.zeros(count)
        offset[k] = UNIT_OFFSET_V
        start = (params.vref + offset[0], offset[1:].reshape(shape))
        state, times, error = load.event(start, params.vref, PERIOD_CLOSED_S, step)
        gain[k] = (np.interp(instant, times, error) - base_residue) / UNIT_OFFSET_V
        transfer[:, k] = (flat(state, params.vref) - flat(base, params.vref)) / UNIT_OFFSET_V
        idle[:, k] = (flat(load.event(start, params.vref, 0.0, step)[0], params.vref) - idle_base) / UNIT_OFFSET_V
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
    state = np.zeros(len(gain))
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
        position = np.interp(size, STEPS_V, np.arange(len(STEPS_V)))
        j = min(int(position), len(STEPS_V) - 2)
        kick = kicks[j] + (position - j) * (kicks[j + 1] - kicks[j])
        state = kick + transfer @ state
    lsb = ADC_SPAN / 2 ** ADC_BITS
    ideal = np.clip(np.round(vin / lsb), -2 ** (ADC_BITS - 1), 2 ** (ADC_BITS - 1) - 1)
    real = np.clip(np.round((vin + error) / lsb), -2 ** (ADC_BITS - 1), 2 ** (ADC_BITS - 1) - 1)
    return sndr_db(ideal, INPUT_CYCLES) - sndr_db(real, INPUT_CYCLES), sndr_db(ideal, INPUT_CYCLES), error
