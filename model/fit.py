"""Fits the model's parameters from the block runs of model/blocks.sp and model/load.sp."""

import math
import os
from pathlib import Path

import numpy as np

from .jewref_model import Parameters

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

BLOCK_FIELDS = {
    "op": 2, "iv": 3, "ac": 7, "supply open": 4, "supply held": 2,
    "loop": 5, "noise": 2, "noise total": 1, "dac": 2,
}
LOAD_FIELDS = {"top": 3, "switch": 4, "edge": 4}
TEXT_FIELDS = {"op", "dac"}

# the recorded switch edge: clock rise from EDGE_START_S, fall EDGE_CLOSED_S later, 30 ps ramps
EDGE_START_S = 0.2e-9
EDGE_CLOSED_S = 1.0e-9
EDGE_RAMP_S = 30e-12
EDGE_STOP_S = 2.6e-9

# gate transfer: fixed poles from a few times the 3 GHz end of the run to 10 us
GATE_TAUS = np.logspace(math.log10(50e-12), -5, 16)


def block_deck(header, netlist):
    template = (ROOT / "model" / "blocks.sp").read_text()
    return template.format(header=header, netlist=netlist, root=ROOT, stdcells=STDCELLS)


def load_deck(header, vref):
    template = (ROOT / "model" / "load.sp").read_text()
    return template.format(header=header, root=ROOT, stdcells=STDCELLS, vref=f"{vref:.6f}",
                           edge_start=EDGE_START_S, edge_high=EDGE_CLOSED_S - EDGE_RAMP_S,
                           edge_stop=EDGE_STOP_S)


def parse(text, fields=BLOCK_FIELDS):
    """Rows of each tag, as lists of floats; a row with the wrong count or a word that is
    not a number fails."""
    rows = {tag: [] for tag in fields}
    for line in text.splitlines():
        for tag in sorted(fields, key=len, reverse=True):
            if line.startswith(tag + " "):
                words = line[len(tag) + 1:].split()
                if len(words) != fields[tag]:
                    raise ValueError(f"garbled line: {line!r}")
                if tag in TEXT_FIELDS:
                    rows[tag].append(words)
                    break
                try:
                    rows[tag].append([float(word) for word in words])
                except ValueError:
                    raise ValueError(f"garbled line: {line!r}") from None
                break
    for tag, found in rows.items():
        if not found:
            raise ValueError(f"no '{tag}' lines in the block run")
    return rows


def _crossing(x, y, level):
    """First x at which y passes level, interpolated."""
    above = y > level
    for k in range(1, len(y)):
        if above[k] != above[k - 1]:
            return x[k - 1] + (level - y[k - 1]) * (x[k] - x[k - 1]) / (y[k] - y[k - 1])
    raise ValueError(f"never crosses {level}")


def gate_transfer(frequency, response, taus=GATE_TAUS):
    """D + sum r_k / (1 + jw tau_k) fitted to a measured transfer, D being its value at the
    highest frequency; least squares on the real and imaginary parts."""
    direct = float(response[np.argmax(frequency)].real)
    omega = 2 * math.pi * frequency
    basis = 1 / (1 + 1j * np.outer(omega, taus))
    rest = response - direct
    matrix = np.vstack([basis.real, basis.imag])
    scale = np.linalg.norm(matrix, axis=0)
    residues, *_ = np.linalg.lstsq(matrix / scale, np.concatenate([rest.real, rest.imag]), rcond=1e-10)
    return direct, residues / scale


def grid(points, *axes):
    """A full grid of values from rows of (coordinates..., value)."""
    levels = [np.unique(np.round(points[:, k], 6)) for k in range(len(axes))]
    if math.prod(len(level) for level in levels) != len(points):
        raise ValueError(f"{' and '.join(axes)} sweep is not a full grid")
    values = np.zeros([len(level) for level in levels])
    for row in points:
        index = tuple(int(np.argmin(np.abs(level - row[k]))) for k, level in enumerate(levels))
        values[index] = row[-1]
    return levels, values


def fit(rows, load_rows):
    op = {name: float(value) for name, value in rows["op"]}
    for name in ("vref", "gn", "gnf", "gpf", "vr", "vdd"):
        if name not in op:
            raise ValueError(f"operating point lacks {name}")
    vref, supply = op["vref"], op["vdd"]

    # output array against VREF, gates held
    iv = np.array(rows["iv"])
    order = np.argsort(iv[:, 0])
    volts, i_n, net = iv[order, 0], iv[order, 1], iv[order, 2]
    i_p = i_n - net

    # VREF node and the output gates, loop closed, switch closed onto a held top plate
    ac = np.array(rows["ac"])
    f = ac[:, 0]
    admittance = -(ac[:, 1] + 1j * ac[:, 2])
    fast = (f >= 2e8) & (f <= 1.1e9)
    if fast.sum() < 2 or f.min() > 2e3:
        raise ValueError("forced-VREF run does not span 1 kHz to 1 GHz")
    c_node = float(np.median(admittance.imag[fast] / (2 * math.pi * f[fast])))
    fits = [gate_transfer(f, ac[:, column] + 1j * ac[:, column + 1]) for column in (3, 5)]

    # top plate with the switch closed and the precharge off
    frequency, z_real, z_imag = load_rows["top"][0]
    c_top = (1 / complex(z_real, z_imag)).imag / (2 * math.pi * frequency)

    # switch current from VREF into the top plate against gate, VREF and the voltage across
    (gates, sources, across), current = grid(np.array(load_rows["switch"]), "gate", "VREF", "across")

    # switch edge from the gate's half-supply crossing, with the charge it pushes into both sides
    edge = np.array(load_rows["edge"])
    t, gate, top, source = edge.T
    t_half = _crossing(t, -gate, -supply / 2)
    if t[-1] - t_half < EDGE_CLOSED_S + 0.5e-9:
        raise ValueError("switch edge run ends before the opening has settled")

    loop = np.array(rows["loop"])
    lf = loop[:, 0]
    at_1mhz = int(np.argmin(np.abs(lf - 1e6)))
    if abs(lf[at_1mhz] - 1e6) > 1e3:
        raise ValueError("loop run has no point at 1 MHz")
    loop_1mhz = complex(loop[at_1mhz, 1], loop[at_1mhz, 2])
    vref_per_input = complex(loop[at_1mhz, 3], loop[at_1mhz, 4])

    supply_open = complex(*rows["supply open"][0][:2])
    supply_vr_open = complex(*rows["supply open"][0][2:])
    supply_held = complex(*rows["supply held"][0])

    noise = np.array(rows["noise"])

    dac = {int(float(code)): float(value) for code, value in rows["dac"]}
    if set(dac) != {0, 255}:
        raise ValueError("dac lines must give codes 0 and 255")
    dac_step = abs(dac[255] - dac[0]) / 255

    return Parameters(
        vref=vref, supply=supply, iv_volts=volts, i_n=i_n, i_p=i_p, c_node=c_node, c_top=c_top,
        gate_taus=GATE_TAUS.copy(), gate_direct=np.array([fits[0][0], fits[1][0]]),
        gate_residues=np.array([fits[0][1], fits[1][1]]),
        switch_gate=gates, switch_source=sources, switch_across=across, switch_current=current,
        edge_time=t - t_half, edge_gate=gate, edge_top=top, edge_source=source,
        edge_closed=EDGE_CLOSED_S, edge_to_gate=t_half - EDGE_START_S,
        supply_open=supply_open, supply_vr_open=supply_vr_open, supply_held=supply_held,
        loop_1mhz=loop_1mhz, vref_per_input_1mhz=vref_per_input,
        noise_frequency=noise[:, 0], noise_density=noise[:, 1], dac_step=dac_step,
    )
