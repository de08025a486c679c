import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spice_run  # noqa: E402
from model import fit, jewref_model as jm  # noqa: E402

TAU = 150e-12
BAND = jm.BAND_V


def edge_record(kick_top=0.0, kick_source=0.0, hold_s=0.0, closed=1e-9, supply=1.2):
    """A switch gate that falls at time zero, rests for hold_s at half the supply on the way
    down, and rises closed later; each edge pushes a charge into both plates over 10 ps
    before it, the opening the reverse of the closing."""
    t = np.arange(-300, 2500) * 1e-12
    gate = np.where((t >= 0) & (t < closed), 0.0, supply)
    gate[(t >= 0) & (t < hold_s)] = supply / 2
    pulse = ((t >= -10e-12) & (t < 0)).astype(float) - ((t >= closed - 10e-12) & (t < closed)).astype(float)
    return t, gate, pulse * kick_top / 10e-12, pulse * kick_source / 10e-12


def linear_parameters(r_switch=40.0, r_out=35.0, c_top=2e-12, c_node=0.1e-12, kappa=0.0, **edge):
    """A buffer with straight-line followers and a switch that closes at once: the top
    plate settles with tau = (R_SW + R_OUT) C_top."""
    volts = np.linspace(0.3, 1.3, 201)
    vref = 0.8
    i_n = 1e-3 - (volts - vref) / (2 * r_out)
    i_p = 1e-3 + (volts - vref) / (2 * r_out)
    gates = np.array([0.0, 0.6, 1.2])
    sources = np.array([0.6, 0.8, 1.0])
    across = np.linspace(-0.5, 0.5, 101)
    on = np.array([-across / r_switch for _ in sources])
    current = np.array([on, 0 * on, 0 * on])
    t, gate, top, source = edge_record(**edge)
    return jm.Parameters(
        vref=vref, supply=1.2, iv_volts=volts, i_n=i_n, i_p=i_p, c_node=c_node, c_top=c_top,
        gate_taus=np.array([1e-6]), gate_direct=np.array([kappa, kappa]),
        gate_residues=np.array([[-kappa], [-kappa]]),
        switch_gate=gates, switch_source=sources, switch_across=across, switch_current=current,
        edge_time=t, edge_gate=gate, edge_top=top, edge_source=source,
        edge_closed=1e-9, edge_to_gate=20e-12)


def test_settle_time_of_a_first_order_step():
    t = np.linspace(0, 4e-9, 40001)
    error = 0.3 * np.exp(-t / TAU)
    expected = TAU * math.log(0.3 / BAND)
    assert jm.settle_time(t, error, 0.0, 4e-9) == pytest.approx(expected, rel=1e-3)
    assert jm.settle_time(t, -error, 0.0, 4e-9) == pytest.approx(expected, rel=1e-3)
    assert jm.settle_time(t, 0.3 * np.exp(-t / (2 * TAU)), 0.0, 4e-9) == pytest.approx(2 * expected, rel=1e-3)


def test_settle_time_takes_the_last_exit_from_the_band():
    t = np.linspace(0, 4e-9, 4001)
    error = np.where(t < 1e-9, 1e-3 * np.exp(-t / TAU), 0.0)
    error[(t > 2e-9) & (t < 2.5e-9)] = 1e-3
    assert jm.settle_time(t, error, 0.0, 4e-9) == pytest.approx(2.5e-9, abs=2e-12)


def test_settle_time_is_the_window_when_never_settled():
    t = np.linspace(0, 4e-9, 401)
    assert jm.settle_time(t, np.full(401, 1e-3), 0.0, 3.9e-9) == pytest.approx(3.9e-9)


def test_settle_time_needs_samples():
    with pytest.raises(ValueError):
        jm.settle_time(np.array([5e-9]), np.array([0.0]), 0.0, 4e-9)


def test_model_settles_with_its_time_constant():
    params = linear_parameters()
    assert params.tau() == pytest.approx(75 * 2e-12, rel=0.02)
    expected = params.tau() * math.log(0.3 / BAND)
    events = [jm.Event(0.5, 4e-9, True), jm.Event(1.1, 4e-9, True)]
    rise, fall = jm.simulate(params, events)
    assert rise.start_offset == pytest.approx(-0.3)
    assert fall.start_offset == pytest.approx(0.3)
    assert rise.settle_time == pytest.approx(expected, rel=0.03)
    assert fall.settle_time == pytest.approx(expected, rel=0.03)


def test_slower_switch_settles_later():
    fast = jm.simulate(linear_parameters(r_switch=40.0), [jm.Event(0.5, 4e-9, True)])[0]
    slow = jm.simulate(linear_parameters(r_switch=115.0), [jm.Event(0.5, 4e-9, True)])[0]
    assert slow.settle_time == pytest.approx(2 * fast.settle_time, rel=0.05)


def test_gate_kick_raises_the_output_resistance():
    kicked = jm.simulate(linear_parameters(kappa=0.2), [jm.Event(0.5, 4e-9, True)])[0]
    expected = (40.0 + 35.0 / (1 - 0.2)) * 2e-12 * math.log(0.3 / BAND)
    assert kicked.settle_time == pytest.approx(expected, rel=0.03)


def settling(params, level=0.5, **options):
    return jm.simulate(params, [jm.Event(level, 4e-9, True)], **options)[0].settle_time


def test_turn_on_charge_keeps_its_sign():
    params = linear_parameters(kick_top=-80e-15, kick_source=-80e-15)
    params.switch_current[:] = 0
    assert params.kick_charges() == pytest.approx((-80e-15, -80e-15), rel=1e-3)
    result = jm.simulate(params, [jm.Event(0.8, 4e-9, True)])[0]
    assert result.end_error == pytest.approx(-80e-15 / 2e-12, rel=1e-3)


def test_turn_on_charge_adds_to_a_rising_step():
    params = linear_parameters()
    extra = settling(linear_parameters(kick_top=-80e-15)) - settling(params)
    assert extra == pytest.approx(params.tau() * math.log(0.34 / 0.3), rel=0.05)


def test_switch_conducts_only_once_its_gate_is_down():
    delay = settling(linear_parameters(hold_s=50e-12)) - settling(linear_parameters())
    assert delay == pytest.approx(50e-12, abs=1.5e-12)


def test_switch_is_interpolated_along_the_voltage_across_it():
    params = linear_parameters()
    conductance = 25e-3 + 0.1 * (params.switch_source - 0.8)
    params.switch_current[0] = -np.outer(conductance, params.switch_across)
    expected = (25e-3 + 0.1 * (0.75 - 0.8)) * 0.05
    assert params.switch_at(0.0, 0.75, 0.70) == pytest.approx(expected, rel=1e-9)
    assert jm.Load(params).switch_current(0.0, 0.75, 0.70) == pytest.approx(expected, rel=1e-9)


def test_integration_step_is_fine_enough():
    params = linear_parameters()
    for level in (0.5, 1.1):
        assert settling(params, level) == pytest.approx(settling(params, level, step=0.25e-12), rel=0.005)


def test_residue_is_read_before_the_switch_opens():
    params = linear_parameters(kick_top=-80e-15)
    params.switch_current[:] = 0
    errors = jm.event_map(params)[0]
    assert errors[0] == pytest.approx(-80e-15 / 2e-12, rel=1e-3)


def result(index, offset, time):
    return jm.EventResult(index, 0.8 + offset, offset, 0.0, time)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_slowest_steady_event_in_either_order(order):
    rises = [result(4, -0.3, 1.0e-9), *[result(i, -0.3, t) for i, t in [(45, 1.2e-9), (87, 1.1e-9)][::order]]]
    falls = [result(5, 0.3, 0.9e-9), *[result(i, 0.3, t) for i, t in [(46, 0.95e-9), (86, 1.05e-9)][::order]]]
    worst = jm.worst(sorted(rises + falls, key=lambda r: r.index))
    assert worst == {"rise": 1.0e-9, "fall": 0.9e-9, "rise_steady": 1.2e-9, "fall_steady": 1.05e-9}


def test_worst_needs_every_kind_of_event():
    with pytest.raises(ValueError):
        jm.worst([result(4, -0.3, 1e-9), result(5, 0.3, 1e-9)])


def test_ideal_converter_and_zero_error_lose_nothing():
    n = np.arange(jm.RECORD)
    amplitude = jm.ADC_SPAN / 2 * 10 ** (jm.INPUT_DBFS / 20)
    vin = amplitude * np.sin(2 * math.pi * jm.INPUT_CYCLES * n / jm.RECORD)
    lsb = jm.ADC_SPAN / 2 ** jm.ADC_BITS
    ideal = jm.sndr_db(np.round(vin / lsb), jm.INPUT_CYCLES)
    assert ideal == pytest.approx(6.02 * jm.ADC_BITS + 1.76 + jm.INPUT_DBFS, abs=0.5)
    halved = jm.sndr_db(np.round(vin / (2 * lsb)), jm.INPUT_CYCLES)
    assert ideal - halved == pytest.approx(6.02, abs=0.5)


def test_sampled_noise_has_the_spectrum_power():
    params = linear_parameters()
    params.noise_frequency = np.logspace(3, 9, 121)
    params.noise_density = np.full(121, 4e-9)
    noise = jm.sampled_noise(params, jm.RECORD, jm.ADC_RATE, seed=3)
    expected = 4e-9 * math.sqrt(1e9 - 1e3)
    assert np.std(noise) == pytest.approx(expected, rel=0.1)
    assert jm.noise_rms(params) == pytest.approx(expected, rel=1e-3)
    assert np.allclose(noise, jm.sampled_noise(params, jm.RECORD, jm.ADC_RATE, seed=3))


BLOCK_LOG = (ROOT / "tests" / "cases" / "model_blocks.log").read_text()
LOAD_LOG = (ROOT / "tests" / "cases" / "model_load.log").read_text()


def fitted(block=BLOCK_LOG, load=LOAD_LOG):
    return fit.fit(fit.parse(block), fit.parse(load, fit.LOAD_FIELDS))


def test_block_log_fits():
    params = fitted()
    assert 0.79 < params.vref < 0.81
    assert 20 < params.r_switch() < 60
    assert 15 < params.r_out() < 60
    assert 1.8e-12 < params.c_top < 2.6e-12
    assert 1.0e-12 < params.c_node < 1.6e-12
    assert 0 < params.gate_direct[0] < 0.2
    assert params.kick_charges()[0] < -10e-15
    assert 40 < jm.psrr_db(params) < 60


def test_top_plate_capacitance_from_its_admittance():
    frequency, r_switch, c_top = 500e6, 35.0, 2.25e-12
    z = 1 / (1 / r_switch + 2j * math.pi * frequency * c_top)
    lines = [line for line in LOAD_LOG.splitlines() if not line.startswith("top ")]
    params = fitted(load="\n".join([f"top {frequency:g} {z.real:.9g} {z.imag:.9g}", *lines]))
    assert params.c_top == pytest.approx(c_top, rel=1e-6)


def test_node_capacitance_and_gate_transfer_from_the_event_run():
    f = np.logspace(3, math.log10(3e9), 128)
    s = 2j * math.pi * f
    admittance = 30e-3 + s * 2e-12
    gate_n = 0.05 * s * 10e-9 / (1 + s * 10e-9)
    gate_p = 0.04 / (1 + s * 2e-9)
    lines = [line for line in BLOCK_LOG.splitlines() if not line.startswith("ac ")]
    lines += [f"ac {a:.9g} {-y.real:.9g} {-y.imag:.9g} {n.real:.9g} {n.imag:.9g} {q.real:.9g} {q.imag:.9g}"
              for a, y, n, q in zip(f, admittance, gate_n, gate_p)]
    params = fitted(block="\n".join(lines))
    assert params.c_node == pytest.approx(2e-12, rel=1e-6)
    t = np.array([0.1, 0.5, 1, 2, 5, 10, 20, 50]) * 1e-9
    step = params.gate_step(t)
    assert step[:, 0] == pytest.approx(0.05 * np.exp(-t / 10e-9), abs=5e-4)
    assert step[:, 1] == pytest.approx(0.04 * (1 - np.exp(-t / 2e-9)), abs=5e-4)


def test_garbled_block_line_fails():
    lines = BLOCK_LOG.splitlines()
    k = next(i for i, line in enumerate(lines) if line.startswith("iv "))
    lines[k] = "iv 0.5 nan? 0.001"
    with pytest.raises(ValueError):
        fit.parse("\n".join(lines))
    lines[k] = "iv 0.5 0.001"
    with pytest.raises(ValueError):
        fit.parse("\n".join(lines))


@pytest.mark.parametrize("tag", ["iv", "ac", "noise", "dac", "loop"])
def test_missing_block_result_fails(tag):
    text = "\n".join(line for line in BLOCK_LOG.splitlines() if not line.startswith(tag + " "))
    with pytest.raises(ValueError):
        fitted(block=text)


@pytest.mark.parametrize("tag", ["top", "switch", "edge"])
def test_missing_load_result_fails(tag):
    text = "\n".join(line for line in LOAD_LOG.splitlines() if not line.startswith(tag + " "))
    with pytest.raises(ValueError):
        fitted(load=text)


def test_incomplete_switch_grid_fails():
    lines = LOAD_LOG.splitlines()
    k = next(i for i, line in enumerate(lines) if line.startswith("switch "))
    with pytest.raises(ValueError):
        fitted(load="\n".join(lines[:k] + lines[k + 1:]))


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(RuntimeError):
        spice_run.run("* broken\nr1 1 0\n.end\n", tmp_path, "broken")


def test_reference_figures_must_all_be_printed():
    import model as bench  # noqa: F401  (the package, not the bench)
    sys.path.insert(0, str(ROOT / "benches"))
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    text = "\n".join(f"{name} = 1.0" for name in module.FIGURES)
    assert module.read_figures(text, module.FIGURES)["t_settle_ns"] == 1.0
    with pytest.raises(ValueError):
        module.read_figures(text.replace("t_settle_ns = 1.0", "t_settle_ns = nan?"), module.FIGURES)
