import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import settle_clocks  # noqa: E402


def points(text, source):
    body = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", text, re.M)[1].split()
    return [(float(body[n].rstrip("n")), body[n + 1]) for n in range(0, len(body), 2)]


def on_intervals(gate, points):
    on, _ = settle_clocks.GATES[gate]
    intervals, begin = [], None
    for time, value in points:
        if value == on and begin is None:
            begin = time
        elif value != on and begin is not None:
            intervals.append((begin, time))
            begin = None
    return intervals


def closed_intervals(clock):
    intervals, begin = [], None
    for (before, old), (after, new) in zip(clock, clock[1:]):
        if (old, new) == ("0", "{vdd}"):
            begin = before
        elif (old, new) == ("{vdd}", "0"):
            intervals.append((begin, after))
    return intervals


def test_committed_waveforms_match_generator():
    for name, file in (("settle", "settle_clocks.inc"), ("psrr", "psrr_clocks.inc"), ("sine", "psrr_sine_clocks.inc")):
        assert (ROOT / "benches" / file).read_text() == settle_clocks.render(name)


def test_settle_windows_match_deck():
    """The measured windows of settle_vref.inc, which settle.sp and settle_p.sp include."""
    windows = settle_clocks.waveforms(settle_clocks.cycles(settle_clocks.pattern("settle")))[2]
    deck = (ROOT / "benches" / "settle_vref.inc").read_text()
    starts = [float(value.rstrip("n")) for value in re.search(r"compose starts values (.*)", deck)[1].split()]
    events = [int(value) for value in re.search(r"compose events values (.*)", deck)[1].split()]
    assert starts == [begin for _, _, begin, _ in windows]
    assert events == [index for index, _, _, _ in windows]


def test_two_cycles_known_answer():
    clock, gates, windows, end = settle_clocks.waveforms([(0.5, 2.0), (1.1, 4.0)])
    # switch closes at 1 ns for 2 ns, then at 5 ns for 4 ns
    assert clock[1:5] == [(1.0, "0"), (1.03, "{vdd}"), (3.0, "{vdd}"), (3.03, "0")]
    assert clock[5:9] == [(5.0, "0"), (5.03, "{vdd}"), (9.0, "{vdd}"), (9.03, "0")]
    assert end == 11.0
    assert windows == [(1, 1.1, 5.0, 9.0)]
    # the 0.5 V switch is on at the operating point and released before the first event
    assert on_intervals("ckn", gates["ckn"]) == [(0, 0.93)]
    # the 1.1 V switch is fully on from 3.13 ns to 4.9 ns for the second event, and again after it
    assert on_intervals("ckp", gates["ckp"]) == [pytest.approx((3.13, 4.93)), pytest.approx((9.13, 10.93))]


def test_each_level_has_its_own_switch():
    events = settle_clocks.cycles(settle_clocks.pattern("settle"))
    clock, gates, windows, _ = settle_clocks.waveforms(events)
    closes = [begin for begin, _ in closed_intervals(clock)]
    low = {round(end, 3) for _, end in on_intervals("ckn", gates["ckn"])}
    high = {round(end, 3) for _, end in on_intervals("ckp", gates["ckp"])}
    for (level, _), close in zip(events, closes):
        released = round(close - settle_clocks.GAP + settle_clocks.EDGE, 3)
        assert (released in low, released in high) == (level < 0.8, level > 0.8)


def test_precharge_never_overlaps_a_closed_switch():
    for name in ("settle", "psrr"):
        clock, gates, _, _ = settle_clocks.waveforms(settle_clocks.cycles(settle_clocks.pattern(name)))
        closed = closed_intervals(clock)
        for gate in ("ckn", "ckp"):
            for begin, end in on_intervals(gate, gates[gate]):
                assert not any(begin < shut and opened < end for opened, shut in closed)


def test_dummies_run_in_antiphase():
    _, gates, _, _ = settle_clocks.waveforms(settle_clocks.cycles(settle_clocks.pattern("psrr")))
    for switch, dummy in (("ckn", "cknb"), ("ckp", "ckpb")):
        assert [time for time, _ in gates[switch]] == [time for time, _ in gates[dummy]]
        on, off = settle_clocks.GATES[switch]
        dummy_on, dummy_off = settle_clocks.GATES[dummy]
        flipped = {on: dummy_on, off: dummy_off}
        assert [flipped[value] for _, value in gates[switch]] == [value for _, value in gates[dummy]]


def test_steady_sequence_has_forty_events_a_side():
    events = settle_clocks.cycles(settle_clocks.pattern("settle"))
    starts = [start for start, _ in events]
    assert starts[6:46] == [0.5] * 40 and starts[46] == 1.1
    assert starts[47:87] == [1.1] * 40 and starts[87] == 0.5
    assert sum(closed == settle_clocks.LONG_CLOSED for _, closed in events) == 6


def test_psrr_patterns_alternate():
    for name, count in (("psrr", 52), ("sine", 752)):
        events = settle_clocks.cycles(settle_clocks.pattern(name))
        assert len(events) == count
        assert all(a != b for (a, _), (b, _) in zip(events, events[1:]))


def test_unknown_pattern_fails():
    with pytest.raises(ValueError):
        settle_clocks.pattern("nokit")
    with pytest.raises(SystemExit):
        settle_clocks.main(["garbled"])


def test_rendered_levels():
    text = settle_clocks.render("settle")
    assert re.search(r"^\.param t_end=365\.000n vboost=1\.5$", text, re.M)
    for source, levels in (("vck", {"0", "{vdd}"}), ("vckn", {"0", "{vboost}"}), ("vckpb", {"0", "{vdd}"})):
        wave = points(text, source)
        assert {value for _, value in wave} == levels
        assert [time for time, _ in wave] == sorted(time for time, _ in wave)
    assert re.search(r"^vlow low0 0 0\.5$", text, re.M) and re.search(r"^vhigh high0 0 1\.1$", text, re.M)
    for node in ("ck", "ckn", "cknb", "ckp", "ckpb", "low", "high"):
        assert re.search(rf"^r{node} {node}0 {node} 50$", text, re.M)


def test_settle_grid_covers_every_window():
    text = settle_clocks.render("settle")
    grid = [time for time, _ in points(text, "vgrid")]
    windows = [tuple(map(lambda x: float(x.rstrip("n")), line.split()[4:6]))
               for line in text.splitlines() if line.startswith("* window")]
    assert len(windows) == 6
    assert all(b > a for a, b in zip(grid, grid[1:]))
    for begin, finish in windows:
        inside = [time for time in grid if begin - 0.2 - 1e-9 <= time <= finish + 1e-9]
        assert inside[0] == pytest.approx(begin - 0.2) and inside[-1] == pytest.approx(finish)
        assert all(b - a == pytest.approx(0.04) for a, b in zip(inside, inside[1:]))


def test_grid_only_in_settle():
    assert "vgrid" not in settle_clocks.render("psrr")
    assert "vgrid" not in settle_clocks.render("sine")
