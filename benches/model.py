#!/usr/bin/env python3
"""Fits the error-and-noise model at one corner and compares its settling with the P-side's
settle deck (benches/settle_p.sp, the settle bench's P-side alone), run here on the same
netlist."""

import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import settle_clocks  # noqa: E402
import spice_run  # noqa: E402
from model import fit, jewref_model  # noqa: E402

FIGURES = ["t_settle_ns", "t_rise_ns", "t_fall_ns", "t_rise_steady_ns", "t_fall_steady_ns",
           "steady_shift_rise_mv", "steady_shift_fall_mv"]


def settle_deck(header, netlist):
    """The P-side's settle deck on this corner's netlist, with the corner's supplies restated
    after the deck's own defaults, as signoff does."""
    lines = (ROOT / "benches" / "settle_p.sp").read_text().splitlines()
    includes = {"../circuits/jr_analog.sp": ROOT / "circuits" / "jr_analog.sp",
                "mdac_load.sp": ROOT / "benches" / "mdac_load.sp",
                "settle_clocks.inc": ROOT / "benches" / "settle_clocks.inc",
                "settle_vref.inc": ROOT / "benches" / "settle_vref.inc"}
    body = []
    for line in lines[1:]:
        if line.startswith(".include"):
            name = line.split()[1]
            if name not in includes:
                raise ValueError(f"settle deck includes {name}, unknown here")
            line = f".include {includes[name]}"
        if line.strip() == ".end":
            continue
        body.append(line)
    corner = [line for line in Path(header).read_text().splitlines() if line.startswith(".param")]
    if not corner:
        raise ValueError("header has no supply parameters")
    return "\n".join([f"{lines[0]} (model reference)", f".include {header}", f".include {netlist}",
                      f".include {fit.STDCELLS}", *body, *corner, ".end", ""])


def read_figures(text, names):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in names:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"settle reference did not print {missing}")
    return values


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    # block runs and fit
    started = time.time()
    rows = fit.parse(spice_run.run(fit.block_deck(header, netlist), folder, "blocks"))
    vref = float(dict(rows["op"])["vref"])
    load_rows = fit.parse(spice_run.run(fit.load_deck(header, vref), folder, "load"), fit.LOAD_FIELDS)
    params = fit.fit(rows, load_rows)
    blocks_s = time.time() - started

    # model
    events = jewref_model.settle_events(settle_clocks.cycles(settle_clocks.pattern("settle")))
    results = jewref_model.simulate(params, events)
    times = jewref_model.worst(results)
    model_ns = max(times.values()) * 1e9
    rises = [r for r in results if r.start_offset < 0]
    falls = [r for r in results if r.start_offset > 0]
    loss, ideal, _ = jewref_model.sndr_loss(params, seed=jewref_model.NOISE_SEED)

    # transistor reference
    started = time.time()
    reference = read_figures(spice_run.run(settle_deck(header, netlist), folder, "settle"), FIGURES)
    settle_s = time.time() - started
    bench_ns = reference["t_settle_ns"]

    kick_top, kick_vref = params.kick_charges()
    figures = {
        "settle_model_ns": model_ns,
        "settle_bench_ns": bench_ns,
        "settle_error_pct": abs(model_ns - bench_ns) / bench_ns * 100,
        "start_min_model_mv": min(abs(r.start_offset) for r in results) * 1e3,
        "start_max_model_mv": max(abs(r.start_offset) for r in results) * 1e3,
        "settle_rise_model_ns": times["rise"] * 1e9,
        "settle_fall_model_ns": times["fall"] * 1e9,
        "settle_rise_steady_model_ns": times["rise_steady"] * 1e9,
        "settle_fall_steady_model_ns": times["fall_steady"] * 1e9,
        "steady_shift_rise_model_mv": rises[1].end_error * 1e3,
        "steady_shift_fall_model_mv": falls[2].end_error * 1e3,
        "tau_ns": params.tau() * 1e9,
        "r_switch_ohm": params.r_switch(),
        "r_out_ohm": params.r_out(),
        "c_node_pf": params.c_node * 1e12,
        "c_top_pf": params.c_top * 1e12,
        "gate_kick_n_pct": params.gate_direct[0] * 100,
        "gate_kick_p_pct": params.gate_direct[1] * 100,
        "gate_n_at_1ns_pct": params.gate_step(1e-9)[0, 0] * 100,
        "kick_top_fc": kick_top * 1e15,
        "kick_vref_fc": kick_vref * 1e15,
        "psrr_model_db": jewref_model.psrr_db(params),
        "follower_feedthrough_db": jewref_model.follower_feedthrough_db(params),
        "noise_model_uvrms": jewref_model.noise_rms(params) * 1e6,
        "dac_step_model_mv": params.dac_step * 1e3,
        "sndr_ideal_db": ideal,
        "sndr_loss_db": loss,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"model: block runs {blocks_s:.0f} s, settle reference {settle_s:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, RuntimeError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
