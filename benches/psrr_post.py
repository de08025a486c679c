#!/usr/bin/env python3
"""Supply rejection from the VDD step responses that benches/psrr.sp prints."""

import cmath
import math
import os
import re
import sys
from pathlib import Path

SAMPLES = 50
HELD_SAMPLES = 596
STEP_V = 10e-3
FREQUENCIES = {"10k": 1e4, "100k": 1e5, "1m": 1e6}
SETTLED = 20
TIME_TOLERANCE_NS = 1e-3
SINE_SAMPLES = 500
SINE_HZ = 1e6

SIDES = {"": "psrr", "n": "psrrn"}
STEP = re.compile(r"^psrr_step_mv = (\S+)\s*$")
SINE = re.compile(r"^psrr_sine (\d+) (\S+) (\S+) (\S+)\s*$")


class MeasurementError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is not a number: {text!r}")
    return value


def read_log(text, side=""):
    """One side's three runs as (ns, volts) lists and .ac rejections, each checked for a whole, ordered set.

    The P-side's lines start with psrr_ and the N-side's with psrrn_; the applied step is common."""
    prefix = SIDES[side]
    sample_line = re.compile(rf"^{prefix}_(sample base|sample step|held) (\d+) (\S+) (\S+)\s*$")
    ac_line = re.compile(rf"^{prefix}_ac_(dc|10k)_db = (\S+)\s*$")
    runs = {"sample base": [], "sample step": [], "held": []}
    small_signal = {}
    for line in text.splitlines():
        if line.startswith(f"{prefix}_sample") or line.startswith(f"{prefix}_held"):
            match = sample_line.match(line)
            if not match:
                raise MeasurementError(f"garbled sample line: {line!r}")
            run, index = match[1], int(match[2])
            if index != len(runs[run]):
                raise MeasurementError(f"sample {index} of the {run} run is out of order")
            time = number(match[3], f"time of sample {index} of the {run} run")
            volts = number(match[4], f"sample {index} of the {run} run") * 1e-6
            if runs[run] and time <= runs[run][-1][0]:
                raise MeasurementError(f"sample {index} of the {run} run does not follow the one before in time")
            runs[run].append((time, volts))
        elif line.startswith(f"{prefix}_ac_"):
            match = ac_line.match(line)
            if match:
                small_signal[match[1]] = number(match[2], f"the .ac rejection at {match[1]}")
        elif line.startswith("psrr_step_mv"):
            match = STEP.match(line)
            step = number(match[1] if match else line, "the applied step")
            if abs(step * 1e-3 - STEP_V) > 0.01 * STEP_V:
                raise MeasurementError(f"the step on VDD is {step:g} mV, not {STEP_V * 1e3:g} mV")
            small_signal["step"] = step
    for run, count in (("sample base", SAMPLES), ("sample step", SAMPLES), ("held", HELD_SAMPLES)):
        if len(runs[run]) != count:
            raise MeasurementError(f"the {run} run has {len(runs[run])} samples, not {count}")
    if "step" not in small_signal:
        raise MeasurementError("the applied step is not printed")
    for name in ("dc", "10k"):
        if name not in small_signal:
            raise MeasurementError(f"the .ac rejection at {name} is missing")
    return runs["sample base"], runs["sample step"], runs["held"], small_signal


def step_response(base, stepped):
    """VREF's response per volt of supply, less the same run without the step."""
    response = []
    for (time, without), (other, with_step) in zip(base, stepped):
        if abs(time - other) > TIME_TOLERANCE_NS:
            raise MeasurementError(f"the base and step runs are sampled at {time} ns and {other} ns")
        response.append((time, (with_step - without) / STEP_V))
    return response


def held_response(held):
    """Response of the held-load run per volt of supply, from its sample before the step."""
    (_, before), *after = held
    return [(time, (volts - before) / STEP_V) for time, volts in after]


def join(switched, held):
    """The switched response, continued by the held response from the switched record's last sample on."""
    end = switched[-1][0]
    # rising and falling events end apart, so the tail starts from the mean of the last two,
    # which stands for their midpoint; the held run's slope carries it on to the end
    middle = (switched[-1][0] + switched[-2][0]) / 2
    last = (switched[-1][1] + switched[-2][1]) / 2
    for index, (time, value) in enumerate(held):
        if abs(time - end) <= TIME_TOLERANCE_NS:
            if index + 1 >= len(held):
                raise MeasurementError(f"the held run ends at {end} ns, where the switched record ends")
            (next_time, next_value) = held[index + 1]
            last += (next_value - value) / (next_time - time) * (end - middle)
            return switched + [(later, last + tail - value) for later, tail in held[index + 1:]]
    raise MeasurementError(f"the held run has no sample at {end} ns, where the switched record ends")


def tail_mismatch(switched, held, settled):
    """How far the switched and held responses part over the time that both cover, per unit of the settled response."""
    begin = held[0][0]
    inside = [(time, value) for time, value in switched if begin - TIME_TOLERANCE_NS <= time]
    if len(inside) < 2:
        raise MeasurementError(f"the switched record does not reach the held run's first sample at {begin} ns")
    held_at = {round(time / TIME_TOLERANCE_NS): value for time, value in held}
    ends = [held_at.get(round(time / TIME_TOLERANCE_NS)) for time, _ in (inside[0], inside[-1])]
    if None in ends:
        raise MeasurementError("the held run is not sampled where the switched record is")
    switched_change = inside[-1][1] - inside[0][1]
    held_change = ends[1] - ends[0]
    return (switched_change - held_change) / abs(settled)


def rejection_db(response, frequency):
    """Rejection at one frequency, from the transform of the sampled step response."""
    gain = 0
    previous_time, previous_value = None, 0
    for time, value in response:
        # each increment is placed at the middle of the interval in which it happened
        if previous_time is None:
            middle = time - (response[1][0] - time) / 2
        else:
            middle = (time + previous_time) / 2
        gain += (value - previous_value) * cmath.exp(-2j * math.pi * frequency * middle * 1e-9)
        previous_time, previous_value = time, value
    if abs(gain) == 0:
        raise MeasurementError(f"no response at {frequency:g} Hz")
    return -20 * math.log10(abs(gain))


def settled_response(response):
    settled = sum(value for _, value in response[-SETTLED:]) / SETTLED
    if settled == 0:
        raise MeasurementError("no settled response at DC")
    return settled


def figures(text, side=""):
    """One side's figures; the N-side's carry n after the quantity, as psrr_min_n_db."""
    base, stepped, held, small_signal = read_log(text, side)
    switched = step_response(base, stepped)
    tail = held_response(held)
    response = join(switched, tail)
    settled = settled_response(response)
    n = f"_{side}" if side else ""
    rejections = {"dc": -20 * math.log10(abs(settled))}
    for name, frequency in FREQUENCIES.items():
        rejections[name] = rejection_db(response, frequency)
    result = {f"psrr_{name}{n}_db": value for name, value in rejections.items()}
    result[f"psrr_min{n}_db"] = min(rejections.values())
    result[f"psrr_dc_ac_delta{n}_db"] = rejections["dc"] - small_signal["dc"]
    result[f"psrr_10k_ac_delta{n}_db"] = rejections["10k"] - small_signal["10k"]
    result[f"psrr_tail_mismatch{n}_pct"] = 100 * tail_mismatch(switched, tail, settled)
    return result


def both_sides(text):
    return {**figures(text), **figures(text, "n")}


def read_sine(text):
    """The sine run's samples as (ns, capacitor volts, VDD volts), evenly spaced over whole periods."""
    samples = []
    for line in text.splitlines():
        if not line.startswith("psrr_sine"):
            continue
        match = SINE.match(line)
        if not match:
            raise MeasurementError(f"garbled sine line: {line!r}")
        index = int(match[1])
        if index != len(samples):
            raise MeasurementError(f"sine sample {index} is out of order")
        time, top, rail = (number(match[k], f"sine sample {index}") for k in (2, 3, 4))
        samples.append((time, top * 1e-6, rail * 1e-6))
    if len(samples) != SINE_SAMPLES:
        raise MeasurementError(f"the sine run has {len(samples)} samples, not {SINE_SAMPLES}")
    spacing = samples[1][0] - samples[0][0]
    for (earlier, *_), (later, *_) in zip(samples, samples[1:]):
        if abs(later - earlier - spacing) > TIME_TOLERANCE_NS:
            raise MeasurementError(f"the sine samples at {earlier} ns and {later} ns are not evenly spaced")
    periods = len(samples) * spacing * 1e-9 * SINE_HZ
    if spacing <= 0 or round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasurementError(f"the sine record holds {periods:g} periods, not a whole number")
    return samples


def component(times_ns, values, frequency):
    """Amplitude and phase at one frequency of a record of whole periods."""
    return 2 / len(values) * sum(value * cmath.exp(-2j * math.pi * frequency * time * 1e-9) for time, value in zip(times_ns, values))


def sine_figures(text):
    times, top, rail = zip(*read_sine(text))
    output, supply = component(times, top, SINE_HZ), component(times, rail, SINE_HZ)
    if abs(supply) < 1e-6 or abs(output) == 0:
        raise MeasurementError("no 1 MHz component in the sine run")
    return {"psrr_sine_1m_db": 20 * math.log10(abs(supply) / abs(output)), "psrr_sine_supply_mv": abs(supply) * 1e3}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        if argv not in ([], ["sine"]):
            raise MeasurementError(f"unknown arguments {argv}")
        result = (sine_figures if argv else both_sides)(log.read_text())
    except (OSError, MeasurementError) as error:
        print(f"psrr_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
