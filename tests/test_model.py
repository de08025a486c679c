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


def linear_parameters(r_switch=40.0, r_out=35.0, c_top=2e-12, c_node=0.1e-12, kappa=0.0):
    """A buffer with straight-line followers and a switch that closes at once: the top
    plate settles with tau = (R_SW + R_OUT) C_top."""
    volts = np.linspace(0.3, 1.3, 201)
    vref = 0.8
    i_n = 1e-3 - (volts - vref) / (2 * r_out)
    i_p = 1e-3 + (volts - vref) / (2 * r_out)
    sources = np.array([0.6, 0.8, 1.0])
    tops = np.linspace(0.3, 1.3, 101)
    current = np.array([(source - tops) / r_switch for source in sources])
    return jm.Parameters(
        vref=vref, supply=1.2, iv_volts=volts, i_n=i_n, i_p=i_p, c_node=c_node, c_top=c_top,
        kappa_n=kappa, tau_n=10e-9, kappa_p=kappa, tau_p=10e-9, loop_rate=1e8,
        switch_source=sources, switch_top=tops, switch_current=current,
        turnon_time=np.array([-1e-12, 0.0]), turnon_share=np.array([0.0, 1.0]), edge_to_gate=0.0)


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


def test_gate_kick_slows_the_rising_event():
    plain = jm.simulate(linear_parameters(), [jm.Event(0.5, 4e-9, True)])[0]
    kicked = jm.simulate(linear_parameters(kappa=0.2), [jm.Event(0.5, 4e-9, True)])[0]
    assert kicked.settle_time > plain.settle_time * 1.02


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


def test_block_log_fits():
    params = fit.fit(fit.parse(BLOCK_LOG))
    assert 0.79 < params.vref < 0.81
    assert 20 < params.r_switch() < 60
    assert 15 < params.r_out() < 60
    assert 1.8e-12 < params.c_top < 2.6e-12
    assert 0 < params.kappa_n < 0.2
    assert 40 < jm.psrr_db(params) < 60


def test_garbled_block_line_fails():
    lines = BLOCK_LOG.splitlines()
    k = next(i for i, line in enumerate(lines) if line.startswith("iv "))
    lines[k] = "iv 0.5 nan? 0.001"
    with pytest.raises(ValueError):
        fit.parse("\n".join(lines))
    lines[k] = "iv 0.5 0.001"
    with pytest.raises(ValueError):
        fit.parse("\n".join(lines))


@pytest.mark.parametrize("tag", ["iv", "switch", "turnon", "noise", "dac", "loop"])
def test_missing_block_result_fails(tag):
    text = "\n".join(line for line in BLOCK_LOG.splitlines() if not line.startswith(tag + " "))
    with pytest.raises(ValueError):
        fit.fit(fit.parse(text))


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
