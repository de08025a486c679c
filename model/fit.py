"""Fits the model's parameters from the block runs of model/blocks.sp."""

import math
import os
from pathlib import Path

import numpy as np

from .jewref_model import Parameters

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

FIELDS = {
    "op": 2, "iv": 3, "ac": 7, "top": 3, "supply open": 4, "supply held": 2,
    "loop": 5, "noise": 2, "noise total": 1, "switch": 3, "turnon": 3, "dac": 2,
}


def block_deck(header, netlist):
    template = (ROOT / "model" / "blocks.sp").read_text()
    return template.format(header=header, netlist=netlist, root=ROOT, stdcells=STDCELLS)


def parse(text):
    """Rows of each tag, as lists of floats; a row with the wrong count or a word that is
    not a number fails."""
    rows = {tag: [] for tag in FIELDS}
    for line in text.splitlines():
        for tag in sorted(FIELDS, key=len, reverse=True):
            if line.startswith(tag + " "):
                fields = line[len(tag) + 1:].split()
                if tag == "op" or tag == "dac":
                    if len(fields) != 2:
                        raise ValueError(f"garbled line: {line!r}")
                    rows[tag].append(fields)
                    break
                if len(fields) != FIELDS[tag]:
                    raise ValueError(f"garbled line: {line!r}")
                try:
                    rows[tag].append([float(field) for field in fields])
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


def fit(rows):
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

    # node capacitance and gate coupling, from the forced-VREF run
    ac = np.array(rows["ac"])
    f = ac[:, 0]
    admittance = -(ac[:, 1] + 1j * ac[:, 2])
    gate_n = ac[:, 3] + 1j * ac[:, 4]
    gate_p = ac[:, 5] + 1j * ac[:, 6]
    fast = (f >= 2e8) & (f <= 1.1e9)
    if fast.sum() < 2:
        raise ValueError("forced-VREF run does not reach 1 GHz")
    c_node = float(np.median(admittance.imag[fast] / (2 * math.pi * f[fast])))

    def coupling(gate):
        kappa = float(abs(gate[np.argmax(f)]))
        corner = _crossing(np.log10(f), np.abs(gate), kappa / math.sqrt(2))
        return kappa, 1 / (2 * math.pi * 10 ** corner)

    kappa_n, tau_n = coupling(gate_n)
    kappa_p, tau_p = coupling(gate_p)

    frequency, z_real, z_imag = rows["top"][0]
    y_top = 1 / complex(z_real, z_imag)
    c_top = y_top.imag / (2 * math.pi * frequency)

    # loop: integrator rate from the crossover, with the gate filter as the second pole
    loop = np.array(rows["loop"])
    lf = loop[:, 0]
    gain = np.abs(loop[:, 1] + 1j * loop[:, 2])
    crossover = 10 ** _crossing(np.log10(lf), gain, 1.0)
    omega = 2 * math.pi * crossover
    tau_filter = 0.5 * (tau_n + tau_p)
    loop_rate = omega * math.sqrt(1 + (omega * tau_filter) ** 2)
    at_1mhz = int(np.argmin(np.abs(lf - 1e6)))
    if abs(lf[at_1mhz] - 1e6) > 1e3:
        raise ValueError("loop run has no point at 1 MHz")
    loop_1mhz = complex(loop[at_1mhz, 1], loop[at_1mhz, 2])
    vref_per_input = complex(loop[at_1mhz, 3], loop[at_1mhz, 4])

    supply_open = complex(*rows["supply open"][0][:2])
    supply_vr_open = complex(*rows["supply open"][0][2:])
    supply_held = complex(*rows["supply held"][0])

    noise = np.array(rows["noise"])

    # switch: current from VREF into the top plate on a grid of both voltages
    switch = np.array(rows["switch"])
    sources = np.unique(np.round(switch[:, 0], 6))
    tops = np.unique(np.round(switch[:, 1], 6))
    if len(sources) * len(tops) != len(switch):
        raise ValueError("switch sweep is not a full grid")
    current = np.zeros((len(sources), len(tops)))
    for source, top, value in switch:
        current[np.argmin(np.abs(sources - source)), np.argmin(np.abs(tops - top))] = value

    # turn-on: share of the final current, from the gate's half-supply crossing
    turnon = np.array(rows["turnon"])
    t, gate, through = turnon[:, 0], turnon[:, 1], turnon[:, 2]
    t_half = _crossing(t, -gate, -supply / 2)
    final = through[-1]
    if final == 0:
        raise ValueError("switch carries no current when on")
    share = np.clip(through / final, 0, None)
    keep = t >= t_half - 0.2e-9
    edge_to_gate = t_half - 0.2e-9

    dac = {int(float(code)): float(value) for code, value in rows["dac"]}
    if set(dac) != {0, 255}:
        raise ValueError("dac lines must give codes 0 and 255")
    dac_step = abs(dac[255] - dac[0]) / 255

    return Parameters(
        vref=vref, supply=supply, iv_volts=volts, i_n=i_n, i_p=i_p,
        c_node=c_node, c_top=c_top, kappa_n=kappa_n, tau_n=tau_n, kappa_p=kappa_p, tau_p=tau_p,
        loop_rate=loop_rate, switch_source=sources, switch_top=tops, switch_current=current,
        turnon_time=t[keep] - t_half, turnon_share=share[keep], edge_to_gate=edge_to_gate,
        supply_open=supply_open, supply_vr_open=supply_vr_open, supply_held=supply_held,
        loop_1mhz=loop_1mhz, vref_per_input_1mhz=vref_per_input,
        noise_frequency=noise[:, 0], noise_density=noise[:, 1], dac_step=dac_step,
    )
