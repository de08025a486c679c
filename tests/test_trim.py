import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402

CASES = ROOT / "tests" / "cases"


def ramp(code_at_target=130, step_mv=0.375):
    """Ideal DAC: VREF falls by one step a code and crosses 800 mV at the given code."""
    return [trim.TARGET_MV + (code_at_target - code) * step_mv for code in range(trim.CODES)]


def sweep_text(values_mv):
    return "\n".join(f"sweep {code} {round(value * 1e3)}" for code, value in enumerate(values_mv))


def hold_text(values_mv):
    conditions = [trim.TYPICAL] + trim.HOLD
    return "\n".join(f"hold {vdd} {vddh} {temp} {round(value * 1e3)}"
                     for (vdd, vddh, temp), value in zip(conditions, values_mv))


# parsing

def test_sweep_log_from_ngspice():
    vref = trim.parse_sweep((CASES / "trim_search.log").read_text())
    assert sorted(vref) == list(range(256))
    assert vref[128] == pytest.approx(800.617)
    assert vref[130] == pytest.approx(799.868)


def test_hold_log_from_ngspice():
    readings = trim.parse_hold((CASES / "trim_hold.log").read_text())
    assert readings[0] == ((1.2, 3.3, 27.0), pytest.approx(799.868))
    assert trim.drift(readings) == pytest.approx(800.040 - 799.868)


def test_sweep_in_microvolts():
    vref = trim.parse_sweep(sweep_text(ramp()))
    assert vref[0] == pytest.approx(848.75)
    assert vref[255] == pytest.approx(753.125)


def test_sweep_missing_code_fails():
    text = "\n".join(line for line in sweep_text(ramp()).splitlines() if not line.startswith("sweep 77 "))
    with pytest.raises(ValueError, match="255 of 256"):
        trim.parse_sweep(text)


def test_sweep_garbled_line_fails():
    text = sweep_text(ramp()).replace("sweep 12 ", "sweep 12 nan ")
    with pytest.raises(ValueError):
        trim.parse_sweep(text)


def test_sweep_repeated_code_fails():
    text = sweep_text(ramp()) + "\nsweep 3 800000"
    with pytest.raises(ValueError, match="twice"):
        trim.parse_sweep(text)


def test_empty_log_fails():
    with pytest.raises(ValueError):
        trim.parse_sweep("Error: no such vector vref\n")


# code search

def test_nearest_code_on_ideal_ramp():
    # VREF falls as the code rises, so a search run the wrong way would land on 255 - 130
    assert trim.nearest_code(dict(enumerate(ramp(130)))) == 130
    assert trim.nearest_code(dict(enumerate(ramp(17)))) == 17


def test_nearest_code_between_codes():
    # 800.25 at 129 and 799.875 at 130: 130 is nearer
    vref = [v + 0.25 for v in ramp(129)]
    assert trim.nearest_code(dict(enumerate(vref))) == 130
    # 800.125 at 129 and 799.75 at 130: 129 is nearer
    vref = [v + 0.125 for v in ramp(129)]
    assert trim.nearest_code(dict(enumerate(vref))) == 129


def test_nearest_code_tie_takes_lower_code():
    vref = [v + 0.1875 for v in ramp(129)]
    assert vref[129] - trim.TARGET_MV == trim.TARGET_MV - vref[130]
    assert trim.nearest_code(dict(enumerate(vref))) == 129


def test_nearest_code_non_monotonic():
    vref = [v + 0.1 for v in ramp(130)]
    vref[40] = 800.01
    assert trim.nearest_code(dict(enumerate(vref))) == 40


def test_nearest_code_empty_fails():
    with pytest.raises(ValueError):
        trim.nearest_code({})


def test_nearest_code_in_a_window():
    vref = {code: value + 0.25 for code, value in enumerate(ramp(129)) if 119 <= code <= 136}
    assert trim.nearest_code(vref) == 130


# window search

def test_window_holds_the_target_code():
    for target_code in (0, 3, 40, 128, 130, 200, 250, 255):
        values = ramp(target_code)
        first, last = trim.window(values[trim.PRETRIM_CODE])
        assert last - first == 2 * trim.WINDOW
        assert first <= target_code <= last


def test_window_with_an_off_design_step():
    # steps 12 % off the design value still leave the target code inside the window
    for step in (0.33, 0.42):
        values = ramp(60, step_mv=step)
        first, last = trim.window(values[trim.PRETRIM_CODE])
        assert first <= 60 <= last


def test_window_search_finds_the_full_search_code():
    for offset in (0.0, 0.1, 0.1875, 0.3):
        values = [value + offset for value in ramp(129)]
        first, last = trim.window(values[trim.PRETRIM_CODE])
        found = {code: values[code] for code in range(first, last + 1)}
        trim.check_straddle(found)
        assert trim.nearest_code(found) == trim.nearest_code(dict(enumerate(values)))


def test_window_that_misses_the_target_fails():
    values = ramp(130)
    with pytest.raises(ValueError, match="still over"):
        trim.check_straddle({code: values[code] for code in range(100, 117)})
    with pytest.raises(ValueError, match="already under"):
        trim.check_straddle({code: values[code] for code in range(140, 157)})


def test_window_at_the_range_ends_passes():
    high = [value + 200 for value in ramp()]
    trim.check_straddle({code: high[code] for code in range(239, 256)})
    low = [value - 200 for value in ramp()]
    trim.check_straddle({code: low[code] for code in range(0, 17)})


def test_pretrim_line():
    assert trim.parse_pretrim("sweep 0 1\npretrim 800617\n") == pytest.approx(800.617)
    with pytest.raises(ValueError):
        trim.parse_pretrim("sweep 0 1\n")
    with pytest.raises(ValueError):
        trim.parse_pretrim("pretrim 1\npretrim 2\n")


# drift

def test_drift_known_answer():
    values = [800.0, 800.5, 799.2, 800.1, 800.0, 801.4, 800.0, 799.9, 800.3]
    readings = trim.parse_hold(hold_text(values))
    assert trim.drift(readings) == pytest.approx(1.4)


def test_drift_worst_in_both_orders():
    high_first = [800.0, 802.0, 799.0, 800.0, 800.0, 800.0, 800.0, 800.0, 800.0]
    low_first = [800.0, 799.0, 802.0, 800.0, 800.0, 800.0, 800.0, 800.0, 800.0]
    assert trim.drift(trim.parse_hold(hold_text(high_first))) == pytest.approx(2.0)
    assert trim.drift(trim.parse_hold(hold_text(low_first))) == pytest.approx(2.0)
    falling = [800.0, 800.0, 800.0, 800.0, 800.0, 800.0, 800.0, 800.0, 797.5]
    assert trim.drift(trim.parse_hold(hold_text(falling))) == pytest.approx(2.5)


def test_drift_reference_is_typical_reading():
    # every held reading 1 mV above a typical reading of 799: drift 1, not 0
    values = [799.0] + [800.0] * 8
    assert trim.drift(trim.parse_hold(hold_text(values))) == pytest.approx(1.0)


def test_drift_missing_condition_fails():
    readings = trim.parse_hold(hold_text([800.0] * 9))[:-1]
    with pytest.raises(ValueError, match="missing"):
        trim.drift(readings)


def test_drift_garbled_line_fails():
    with pytest.raises(ValueError):
        trim.parse_hold("hold 1.08 3.0 0\n")


# decks

def test_hold_deck_covers_every_condition():
    text = trim.hold_deck("header.spice", "cells.spice", 130)
    assert "vcode code 0 130" in text
    assert text.count("\nop\n") == 9
    for vdd, vddh, temp in trim.HOLD:
        assert f"hold {vdd} {vddh} {temp} " in text


def test_pretrim_deck_reads_code_128():
    assert "dc vcode 128 128 1" in trim.pretrim_deck("header.spice", "cells.spice")


def test_fine_deck_sweeps_its_window():
    assert "dc vcode 119 136 1" in trim.fine_deck("header.spice", "cells.spice", 119, 136)


def test_netlist_comes_before_analog():
    text = trim.fine_deck("header.spice", "cells.spice", 120, 136)
    assert text.index("cells.spice") < text.index("jr_analog.sp")
    assert text.index("header.spice") < text.index(".temp 27")


# the N-side: VREFN rises with code towards 200 mV

def ramp_n(code_at_target=126, step_mv=0.375):
    """Ideal N-side DAC: VREFN rises by one step a code and crosses 200 mV at the given code."""
    return [trim.TARGET_N_MV + (code - code_at_target) * step_mv for code in range(trim.CODES)]


def test_window_n_holds_the_target_code():
    for target_code in (0, 3, 40, 126, 128, 200, 250, 255):
        values = ramp_n(target_code)
        first, last = trim.window(values[trim.PRETRIM_CODE], trim.TARGET_N_MV, trim.DESIGN_STEP_N_MV)
        assert last - first == 2 * trim.WINDOW
        assert first <= target_code <= last


def test_window_n_search_finds_the_full_search_code():
    for offset in (0.0, 0.1, 0.1875, 0.3):
        values = [value + offset for value in ramp_n(127)]
        first, last = trim.window(values[trim.PRETRIM_CODE], trim.TARGET_N_MV, trim.DESIGN_STEP_N_MV)
        found = {code: values[code] for code in range(first, last + 1)}
        trim.check_straddle(found, trim.TARGET_N_MV, rising=True)
        assert trim.nearest_code(found, trim.TARGET_N_MV) == trim.nearest_code(dict(enumerate(values)), trim.TARGET_N_MV)


def test_window_n_that_misses_the_target_fails():
    values = ramp_n(130)
    with pytest.raises(ValueError, match="VREFN .* still under"):
        trim.check_straddle({code: values[code] for code in range(100, 117)}, trim.TARGET_N_MV, rising=True)
    with pytest.raises(ValueError, match="VREFN .* already over"):
        trim.check_straddle({code: values[code] for code in range(140, 157)}, trim.TARGET_N_MV, rising=True)


def test_window_n_with_the_p_side_step_sign_misses():
    # the falling step's window lies on the wrong side of the code before trim
    values = ramp_n(140)
    first, last = trim.window(values[trim.PRETRIM_CODE], trim.TARGET_N_MV, trim.DESIGN_STEP_MV)
    assert not first <= 140 <= last


def test_n_side_lines_parse_apart():
    text = "sweep 0 800000\nsweepn 0 200000\npretrim 800617\npretrimn 199500\n"
    assert trim.parse_sweep(text, range(1), "sweepn") == {0: pytest.approx(200.0)}
    assert trim.parse_sweep(text, range(1)) == {0: pytest.approx(800.0)}
    assert trim.parse_pretrim(text, "pretrimn") == pytest.approx(199.5)
    assert trim.parse_pretrim(text) == pytest.approx(800.617)


def test_span_drift_reads_the_difference():
    conditions = [trim.TYPICAL] + trim.HOLD
    vref = [800.0 + 0.1 * index for index in range(len(conditions))]
    vrefn = [200.0 + 0.3 * index for index in range(len(conditions))]
    span = [(condition, p - n) for condition, p, n in zip(conditions, vref, vrefn)]
    assert trim.drift(span) == pytest.approx(0.2 * (len(conditions) - 1))


def test_bit_sources_offset_the_n_side_code():
    lines = trim.bit_sources(3).splitlines()
    assert any(line.startswith("bqn0 ") and "v(code)+3+0.5" in line for line in lines)
    assert any(line.startswith("bq0 ") and "v(code)+0+0.5" in line for line in lines)
