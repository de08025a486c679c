import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import psrr_post  # noqa: E402

STEP_NS = 9.5
SWITCHED_NS = [10.98 + 4 * n for n in range(psrr_post.SAMPLES)]
JOIN_NS = SWITCHED_NS[psrr_post.SAMPLES // 2 - 1]
END_NS = SWITCHED_NS[-1]
HELD_NS = [JOIN_NS + 20 * n for n in range(psrr_post.HELD_SAMPLES - 1)]


def first_order(gain, tau_ns):
    return lambda t: gain * (1 - math.exp(-(t - STEP_NS) / tau_ns))


def log_text(response, offset=0.80093, ac=None, switched=None):
    """A run log for a response in volts per volt of supply, against time in ns."""
    switched = switched or response
    base = [offset + 30e-6 * (-1) ** n for n in range(psrr_post.SAMPLES)]
    stepped = [value + 0.01 * switched(t) for value, t in zip(base, SWITCHED_NS)]
    held = [(5.0, offset)] + [(t, offset + 0.01 * response(t)) for t in HELD_NS]
    if ac is None:
        ac = {"dc": -20 * math.log10(abs(response(1e9))), "10k": 0.0}
    lines = ["follower_rejection_db = 28.4", "psrr_step_mv = 10.0002"]
    lines += [f"psrr_sample base {n} {t:.6g} {(v - 0.8) * 1e6:.6g}" for n, (t, v) in enumerate(zip(SWITCHED_NS, base))]
    lines += [f"psrr_sample step {n} {t:.6g} {(v - 0.8) * 1e6:.6g}" for n, (t, v) in enumerate(zip(SWITCHED_NS, stepped))]
    lines += [f"psrr_held {n} {t:.6g} {(v - 0.8) * 1e6:.6g}" for n, (t, v) in enumerate(held)]
    lines += [f"psrr_ac_{name}_db = {value}" for name, value in ac.items()]
    return "\n".join(lines) + "\n"


def first_order_db(gain, tau_ns, frequency):
    return -20 * math.log10(abs(gain / (1 + 2j * math.pi * frequency * tau_ns * 1e-9)))


def test_first_order_known_answer():
    result = psrr_post.figures(log_text(first_order(0.01, 100)))
    assert result["psrr_dc_db"] == pytest.approx(40.0, abs=0.01)
    for name, frequency in psrr_post.FREQUENCIES.items():
        assert result[f"psrr_{name}_db"] == pytest.approx(first_order_db(0.01, 100, frequency), abs=0.05)
    assert result["psrr_1m_db"] == pytest.approx(40 + 10 * math.log10(1 + (2 * math.pi * 1e6 * 100e-9) ** 2), abs=0.05)


def test_slow_path_beyond_the_switched_record_is_kept():
    # a fast path of 0.01 and a slow one of 0.01 with 1.1 us, which a 0.4 us record truncates
    fast, slow = first_order(0.01, 20), first_order(0.01, 1100)
    result = psrr_post.figures(log_text(lambda t: fast(t) + slow(t)))
    assert result["psrr_dc_db"] == pytest.approx(-20 * math.log10(0.02), abs=0.01)
    expected = -20 * math.log10(abs(0.01 / (1 + 2j * math.pi * 1e4 * 20e-9) + 0.01 / (1 + 2j * math.pi * 1e4 * 1100e-9)))
    assert result["psrr_10k_db"] == pytest.approx(expected, abs=0.05)
    assert result["psrr_tail_mismatch_pct"] == pytest.approx(0, abs=0.01)


def test_rising_and_falling_events_count_alike_at_dc():
    slow = first_order(0.01, 1100)
    # the two kinds of event end 20 % of the DC response apart, in both orders
    for sign in (1, -1):
        switched = lambda t: slow(t) + sign * 0.001 * (1 if round((t - 10.98) / 4) % 2 else -1)
        result = psrr_post.figures(log_text(slow, switched=switched))
        assert result["psrr_dc_db"] == pytest.approx(40.0, abs=0.01)


def test_tail_mismatch_has_sign_and_size():
    slow = first_order(0.01, 1100)
    held_change = slow(END_NS) - slow(JOIN_NS)
    # over the overlap the switched record moves 1e-4 further than the held run, and the joined DC is 0.0101
    switched = lambda t: slow(t) + (0.01 * 0.01 * (t - JOIN_NS) / (END_NS - JOIN_NS) if t > JOIN_NS else 0)
    result = psrr_post.figures(log_text(slow, switched=switched))
    assert result["psrr_tail_mismatch_pct"] == pytest.approx(100 * 1e-4 / 0.0101, abs=0.02)
    result = psrr_post.figures(log_text(slow, switched=lambda t: 2 * slow(t) - slow(JOIN_NS) if t > JOIN_NS else slow(t)))
    # the join starts from the mean of the last two switched samples, 4 ns apart
    last = 2 * (slow(END_NS - 4) + slow(END_NS)) / 2 - slow(JOIN_NS)
    settled = slow(1e9) + last - slow(END_NS)
    assert result["psrr_tail_mismatch_pct"] == pytest.approx(100 * held_change / settled, abs=0.02)


def test_factor_of_two_moves_six_db():
    ac = {"dc": 40.0, "10k": 40.0}
    one = psrr_post.figures(log_text(first_order(0.01, 50), ac=ac))
    two = psrr_post.figures(log_text(first_order(0.02, 50), ac=ac))
    for name in ("psrr_dc_db", "psrr_10k_db", "psrr_100k_db", "psrr_1m_db"):
        assert one[name] - two[name] == pytest.approx(6.02, abs=0.05)


def test_ac_delta_is_transient_less_ac():
    result = psrr_post.figures(log_text(first_order(0.01, 100), ac={"dc": 40.5, "10k": 39.0}))
    assert result["psrr_dc_ac_delta_db"] == pytest.approx(-0.5, abs=0.01)
    assert result["psrr_10k_ac_delta_db"] == pytest.approx(result["psrr_10k_db"] - 39.0)
    assert result["psrr_10k_ac_delta_db"] > 0


def test_response_is_step_less_base():
    base, stepped = [(1.0, 0.8), (5.0, 0.8)], [(1.0, 0.801), (5.0, 0.7995)]
    times, values = zip(*psrr_post.step_response(base, stepped))
    assert times == (1.0, 5.0)
    assert values == pytest.approx((0.1, -0.05))


def test_worst_is_the_minimum_in_both_orders():
    # a slow response: largest at DC
    slow = psrr_post.figures(log_text(first_order(0.01, 100)))
    assert slow["psrr_min_db"] == slow["psrr_dc_db"] < slow["psrr_1m_db"]
    # a fast bump that returns to a small DC value: largest at 1 MHz
    bump = lambda t: 0.02 * math.exp(-(t - STEP_NS) / 40) + 1e-4
    fast = psrr_post.figures(log_text(bump))
    assert fast["psrr_min_db"] == fast["psrr_1m_db"] < fast["psrr_dc_db"]


def test_missing_sample_fails():
    text = log_text(first_order(0.01, 100))
    with pytest.raises(psrr_post.MeasurementError, match="49 samples"):
        psrr_post.figures(re.sub(r"(?m)^psrr_sample step 49 .*\n", "", text))
    with pytest.raises(psrr_post.MeasurementError, match="held run has 595"):
        psrr_post.figures(re.sub(r"(?m)^psrr_held 595 .*\n", "", text))
    with pytest.raises(psrr_post.MeasurementError):
        psrr_post.figures("")


def test_missing_ac_fails():
    text = log_text(first_order(0.01, 100))
    with pytest.raises(psrr_post.MeasurementError, match="at 10k is missing"):
        psrr_post.figures(re.sub(r"(?m)^psrr_ac_10k_db .*\n", "", text))


def test_step_must_be_printed_and_right():
    text = log_text(first_order(0.01, 100))
    with pytest.raises(psrr_post.MeasurementError, match="not printed"):
        psrr_post.figures(text.replace("psrr_step_mv = 10.0002\n", ""))
    with pytest.raises(psrr_post.MeasurementError, match="is 20 mV"):
        psrr_post.figures(text.replace("psrr_step_mv = 10.0002", "psrr_step_mv = 20"))
    with pytest.raises(psrr_post.MeasurementError, match="not a number"):
        psrr_post.figures(text.replace("psrr_step_mv = 10.0002", "psrr_step_mv = ten"))


def test_garbled_and_disordered_lines_fail():
    text = log_text(first_order(0.01, 100))
    with pytest.raises(psrr_post.MeasurementError, match="garbled"):
        psrr_post.figures(text.replace("psrr_sample step 7 ", "psrr_sample step 7 x ", 1))
    with pytest.raises(psrr_post.MeasurementError, match="not a number"):
        psrr_post.figures(re.sub(r"(?m)^(psrr_sample base 3 \S+) \S+$", r"\1 nan", text))
    with pytest.raises(psrr_post.MeasurementError, match="not a number"):
        psrr_post.figures(re.sub(r"(?m)^(psrr_held 9 \S+) \S+$", r"\1 1e6x", text))
    with pytest.raises(psrr_post.MeasurementError, match="not a number"):
        psrr_post.figures(text.replace("psrr_ac_dc_db = ", "psrr_ac_dc_db = nan", 1))
    with pytest.raises(psrr_post.MeasurementError, match="out of order"):
        psrr_post.figures(text.replace("psrr_sample base 5 ", "psrr_sample base 6 ", 1))
    with pytest.raises(psrr_post.MeasurementError, match="does not follow"):
        psrr_post.figures(text.replace("psrr_held 3 146.98 ", "psrr_held 3 126.98 ", 1))


def test_misaligned_runs_fail():
    text = log_text(first_order(0.01, 100))
    with pytest.raises(psrr_post.MeasurementError, match="sampled at"):
        psrr_post.figures(text.replace("psrr_sample step 4 26.98 ", "psrr_sample step 4 27.98 ", 1))
    with pytest.raises(psrr_post.MeasurementError, match="no sample at 206.98"):
        psrr_post.figures(text.replace("psrr_held 6 206.98 ", "psrr_held 6 207.98 ", 1))


def test_no_response_fails():
    with pytest.raises(psrr_post.MeasurementError):
        psrr_post.figures(log_text(lambda t: 0.0, ac={"dc": 80.0, "10k": 80.0}))


def both_sides_text(response, response_n):
    """A log with the P-side's lines and, renamed, the N-side's; the applied step is common."""
    n_lines = [line.replace("psrr_", "psrrn_", 1) for line in log_text(response_n).splitlines()
               if not line.startswith("psrr_step_mv")]
    return log_text(response) + "\n".join(n_lines) + "\n"


def test_main_without_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert psrr_post.main([]) == 1
    (tmp_path / "run.log").write_text(both_sides_text(first_order(0.01, 100), first_order(0.01, 100)))
    assert psrr_post.main([]) == 0
    assert psrr_post.main(["sine"]) == 1
    assert psrr_post.main(["garbled"]) == 1


def test_main_without_the_n_side_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(log_text(first_order(0.01, 100)))
    assert psrr_post.main([]) == 1


def test_sides_are_read_apart():
    result = psrr_post.both_sides(both_sides_text(first_order(0.01, 100), first_order(0.02, 100)))
    assert result["psrr_dc_db"] == pytest.approx(40.0, abs=0.05)
    assert result["psrr_dc_n_db"] == pytest.approx(20 * math.log10(50), abs=0.05)
    assert result["psrr_min_n_db"] == pytest.approx(result["psrr_min_db"] - 20 * math.log10(2), abs=0.01)
    assert set(result) == {name for name in psrr_post.figures(log_text(first_order(0.01, 100)))} | {
        name.replace("_db", "_n_db").replace("_pct", "_n_pct") for name in psrr_post.figures(log_text(first_order(0.01, 100)))}


def sine_text(output_volts, supply_volts=0.01, count=500, spacing=4.0, phase=0.7):
    lines = ["psrr_sample base 0 1 2"]
    for n in range(count):
        t = 1010.98 + spacing * n
        angle = 2 * math.pi * 1e6 * t * 1e-9
        top = 930e-6 + 25e-6 * (-1) ** n + output_volts * math.sin(angle + phase) + 1e-10 * t
        rail = 0.2 + supply_volts * math.sin(angle)
        lines.append(f"psrr_sine {n} {t:.6g} {top * 1e6:.6g} {(rail - 1.0) * 1e6:.6g}")
    return "\n".join(lines) + "\n"


def test_sine_known_answer():
    result = psrr_post.sine_figures(sine_text(188e-6))
    assert result["psrr_sine_1m_db"] == pytest.approx(20 * math.log10(0.01 / 188e-6), abs=0.02)
    assert result["psrr_sine_supply_mv"] == pytest.approx(10.0, abs=0.01)


def test_sine_factor_of_two_and_swapped_columns():
    one = psrr_post.sine_figures(sine_text(100e-6))["psrr_sine_1m_db"]
    two = psrr_post.sine_figures(sine_text(200e-6))["psrr_sine_1m_db"]
    assert one - two == pytest.approx(6.02, abs=0.02)
    swapped = re.sub(r"(?m)^(psrr_sine \d+ \S+) (\S+) (\S+)$", r"\1 \3 \2", sine_text(100e-6))
    assert psrr_post.sine_figures(swapped)["psrr_sine_1m_db"] < 0


def test_sine_record_must_hold_whole_periods():
    with pytest.raises(psrr_post.MeasurementError, match="499 samples"):
        psrr_post.sine_figures(sine_text(1e-4, count=499))
    with pytest.raises(psrr_post.MeasurementError, match="whole number"):
        psrr_post.sine_figures(sine_text(1e-4, spacing=4.1))
    uneven = sine_text(1e-4).replace("psrr_sine 7 1038.98 ", "psrr_sine 7 1039.98 ", 1)
    with pytest.raises(psrr_post.MeasurementError, match="evenly spaced"):
        psrr_post.sine_figures(uneven)


def test_sine_garbled_or_missing_fails():
    text = sine_text(1e-4)
    with pytest.raises(psrr_post.MeasurementError, match="garbled"):
        psrr_post.sine_figures(text.replace("psrr_sine 3 ", "psrr_sine 3 x ", 1))
    with pytest.raises(psrr_post.MeasurementError, match="not a number"):
        psrr_post.sine_figures(re.sub(r"(?m)^(psrr_sine 9 \S+ \S+) \S+$", r"\1 nan", text))
    with pytest.raises(psrr_post.MeasurementError, match="out of order"):
        psrr_post.sine_figures(text.replace("psrr_sine 5 ", "psrr_sine 6 ", 1))
    with pytest.raises(psrr_post.MeasurementError, match="no 1 MHz"):
        psrr_post.sine_figures(sine_text(0.0, supply_volts=0.0))
