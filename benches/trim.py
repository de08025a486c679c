#!/usr/bin/env python3

import itertools
import os
import sys
from pathlib import Path

import spice_run

ROOT = Path(__file__).resolve().parents[1]

TARGET_MV = 800.0
TARGET_N_MV = 200.0
PRETRIM_CODE = 128
CODES = 256
TYPICAL = (1.2, 3.3, 27)
HOLD = list(itertools.product((1.08, 1.32), (3.0, 3.6), (0, 85)))

# two runs of the same netlist under the same seed draw the same sample
SAME_SAMPLE_MV = 0.01

# the search reads both outputs at the code before trim, then sweeps the codes within 8 of
# the one that the design step puts at each target; VREF falls and VREFN rises with code
DESIGN_STEP_MV = -0.375
DESIGN_STEP_N_MV = 0.375
WINDOW = 8

DECK = """* trim: {title}
.include {header}
.include {netlist}
.include {analog}
.param vdd=1.2 vddh=3.3
.temp 27

vdd vdd 0 {{vdd}}
vddh vddh 0 {{vddh}}
vbg vbg0 0 1.2
rbg vbg0 vbg 1k
ben en0 0 v=v(vdd)
ren en0 en 1k

* trim codes, bit j of vcode on TRIM_Q[j] and of vcode + {offset} on TRIMN_Q[j] at the VDD level
vcode code 0 {code}
{bits}

* test mux open
rs0 0 ts0 1k
rs1 0 ts1 1k
rs2 0 ts2 1k
ratest atest 0 10meg
catest atest 0 20p

xdut vdd vddh 0 vbg en q0 q1 q2 q3 q4 q5 q6 q7 qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 ts0 ts1 ts2 vref vrefn
+ atest jr_analog
xcl vref 0 cap_cmim w=36.5u l=36.5u
xcln vrefn 0 cap_cmim w=36.5u l=36.5u

.control
save vref vrefn
option temp={temp}
alter vdd dc={vdd}
alter vddh dc={vddh}
{analysis}
.endc
.end
"""

SWEEP = """dc vcode {first} {last} 1
let vref_uv = v(vref)*1e6
let vrefn_uv = v(vrefn)*1e6
let index = 0
while index < length(vref_uv)
  let value = vref_uv[index]
  let swept = {first} + index
  echo "sweep $&swept $&value"
  let value = vrefn_uv[index]
  let swept = {first_n} + index
  echo "sweepn $&swept $&value"
  let index = index + 1
end"""

PRETRIM = """dc vcode {code} {code} 1
let value = v(vref)*1e6
echo "pretrim $&value"
let value = v(vrefn)*1e6
echo "pretrimn $&value\""""

HOLD_STEP = """option temp={temp}
alter vdd dc={vdd}
alter vddh dc={vddh}
op
let value = v(vref)*1e6
echo "hold {vdd} {vddh} {temp} $&value"
let value = v(vrefn)*1e6
echo "holdn {vdd} {vddh} {temp} $&value\""""


def bit_sources(offset):
    lines = []
    for side, shift in (("q", 0), ("qn", offset)):
        code = f"floor(v(code)+{shift}+0.5)"
        for bit in range(8):
            level = f"floor({code}/{2 ** bit}) - 2*floor({code}/{2 ** (bit + 1)})"
            lines.append(f"b{side}{bit} {side}{bit}0 0 v=v(vdd)*({level})")
            lines.append(f"r{side}{bit} {side}{bit}0 {side}{bit} 1k")
    return "\n".join(lines)


def deck(header, netlist, code, analysis, title, offset=0):
    vdd, vddh, temp = TYPICAL
    return DECK.format(title=title, header=header, netlist=netlist, analysis=analysis,
                       analog=ROOT / "circuits" / "jr_analog.sp", code=code, offset=offset,
                       bits=bit_sources(offset), vdd=vdd, vddh=vddh, temp=temp)


def pretrim_deck(header, netlist):
    return deck(header, netlist, PRETRIM_CODE, PRETRIM.format(code=PRETRIM_CODE), "code before trim at typical supplies")


def fine_deck(header, netlist, first, last, first_n=None):
    first_n = first if first_n is None else first_n
    return deck(header, netlist, first, SWEEP.format(first=first, last=last, first_n=first_n),
                f"codes {first} to {last}, N-side {first_n} on, at typical supplies", first_n - first)


def hold_deck(header, netlist, code, code_n=None):
    code_n = code if code_n is None else code_n
    steps = [HOLD_STEP.format(vdd=vdd, vddh=vddh, temp=temp) for vdd, vddh, temp in [TYPICAL] + HOLD]
    return deck(header, netlist, code, "\n".join(steps),
                f"codes {code} and {code_n} over supply and temperature", code_n - code)


def parse_sweep(text, codes=range(CODES), prefix="sweep"):
    """VREF in mV by code, from the 'sweep CODE MICROVOLTS' lines (VREFN from 'sweepn');
    every code of codes must be there."""
    vref = {}
    for line in text.splitlines():
        if line.startswith(prefix + " "):
            fields = line.split()
            if len(fields) != 3:
                raise ValueError(f"garbled sweep line: {line!r}")
            code = int(round(float(fields[1])))
            if code in vref:
                raise ValueError(f"code {code} read twice")
            vref[code] = float(fields[2]) / 1e3
    if sorted(vref) != list(codes):
        raise ValueError(f"sweep has {len(vref)} of {len(codes)} codes")
    return vref


def parse_pretrim(text, prefix="pretrim"):
    """VREF in mV at the code before trim, from the 'pretrim MICROVOLTS' line (VREFN from 'pretrimn')."""
    values = [line.split() for line in text.splitlines() if line.startswith(prefix + " ")]
    if len(values) != 1 or len(values[0]) != 2:
        raise ValueError(f"{len(values)} {prefix} lines, expected one '{prefix} MICROVOLTS'")
    return float(values[0][1]) / 1e3


def window(pretrim_mv, target_mv=TARGET_MV, step_mv=DESIGN_STEP_MV):
    """The codes within WINDOW of the one that the design step (signed, per code) puts at the target."""
    guess = PRETRIM_CODE + round((target_mv - pretrim_mv) / step_mv)
    first = min(max(guess - WINDOW, 0), CODES - 1 - 2 * WINDOW)
    return first, first + 2 * WINDOW


def check_straddle(vref_mv, target_mv=TARGET_MV, rising=False):
    """A window that neither straddles the target nor ends at a code range end fails, since
    the nearest code may then lie outside it. VREF falls with code, VREFN rises."""
    first, last = min(vref_mv), max(vref_mv)
    name, low_end, high_end = ("VREFN", "over", "under") if rising else ("VREF", "under", "over")
    beyond = (lambda value: value > target_mv) if rising else (lambda value: value < target_mv)
    if beyond(vref_mv[first]) and first > 0:
        raise ValueError(f"{name} at code {first}, the window's first, is already {low_end} {target_mv} mV")
    if not beyond(vref_mv[last]) and vref_mv[last] != target_mv and last < CODES - 1:
        raise ValueError(f"{name} at code {last}, the window's last, is still {high_end} {target_mv} mV")


def parse_hold(text, prefix="hold"):
    """((vdd, vddh, temp), VREF in mV) for each 'hold' line (VREFN from 'holdn'), in the order run."""
    readings = []
    for line in text.splitlines():
        if line.startswith(prefix + " "):
            fields = line.split()
            if len(fields) != 5:
                raise ValueError(f"garbled hold line: {line!r}")
            vdd, vddh, temp, value = (float(field) for field in fields[1:])
            readings.append(((vdd, vddh, temp), value / 1e3))
    return readings


def nearest_code(vref_mv, target_mv=TARGET_MV):
    """The code whose VREF lies nearest the target, the lower code on a tie; vref_mv maps
    codes to VREF."""
    if not vref_mv:
        raise ValueError("no codes to choose from")
    return min(vref_mv, key=lambda code: (abs(vref_mv[code] - target_mv), code))


def drift(readings):
    """Largest |VREF - VREF at typical supplies and 27 C| over the held conditions."""
    conditions = dict(readings)
    if len(conditions) != len(readings):
        raise ValueError("a condition was read twice")
    expected = set([TYPICAL] + HOLD)
    if set(conditions) != expected:
        missing = sorted(expected - set(conditions))
        raise ValueError(f"hold readings missing for {missing}")
    reference = conditions[TYPICAL]
    return max(abs(value - reference) for condition, value in conditions.items() if condition != TYPICAL)


def search(text, prefix, first, last, pretrim, target_mv, rising):
    """The trimmed code and its reading from one side's window sweep."""
    vref = parse_sweep(text, range(first, last + 1), prefix)
    check_straddle(vref, target_mv, rising)
    code = nearest_code(vref, target_mv)
    if PRETRIM_CODE in vref and abs(vref[PRETRIM_CODE] - pretrim) > SAME_SAMPLE_MV:
        raise RuntimeError(f"search reads {vref[PRETRIM_CODE]:.4f} mV at code {PRETRIM_CODE}, pretrim run {pretrim:.4f} mV")
    return code, vref[code]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    text = spice_run.run(pretrim_deck(header, netlist), folder, "trim_pretrim")
    pretrim, pretrim_n = parse_pretrim(text), parse_pretrim(text, "pretrimn")
    first, last = window(pretrim)
    first_n, last_n = window(pretrim_n, TARGET_N_MV, DESIGN_STEP_N_MV)
    text = spice_run.run(fine_deck(header, netlist, first, last, first_n), folder, "trim_search")
    code, vref = search(text, "sweep", first, last, pretrim, TARGET_MV, False)
    code_n, vrefn = search(text, "sweepn", first_n, last_n, pretrim_n, TARGET_N_MV, True)

    print(f"code = {code}")
    print(f"vref_error_mv = {vref - TARGET_MV:.4f}")
    print(f"vref_pretrim_mv = {pretrim - TARGET_MV:.4f}")
    print(f"code_n = {code_n}")
    print(f"vrefn_error_mv = {vrefn - TARGET_N_MV:.4f}")
    print(f"vrefn_pretrim_mv = {pretrim_n - TARGET_N_MV:.4f}")

    # the drift rows are judged at the corners only
    if os.environ.get("SIGNOFF_SEED"):
        print("drift over supply and temperature: not run on a mismatch sample, since no row reads it there")
        return

    text = spice_run.run(hold_deck(header, netlist, code, code_n), folder, "trim_hold")
    readings, readings_n = parse_hold(text), parse_hold(text, "holdn")
    for name, found, expected in (("VREF", readings, vref), ("VREFN", readings_n, vrefn)):
        reference = dict(found).get(TYPICAL)
        if reference is None or abs(reference - expected) > SAME_SAMPLE_MV:
            raise RuntimeError(f"hold run reads {name} {reference} mV, search read {expected:.4f} mV")
    span = [(condition, value - dict(readings_n).get(condition, float("nan"))) for condition, value in readings]
    print(f"drift_mv = {drift(readings):.4f}")
    print(f"drift_n_mv = {drift(readings_n):.4f}")
    print(f"span_drift_mv = {drift(span):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, RuntimeError) as problem:
        print(f"trim: {problem}", file=sys.stderr)
        sys.exit(1)
