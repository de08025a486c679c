import hashlib
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pya

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_hot")
COLOURS = {"typical": (0, 0, 0), "slow_cold": (31, 100, 190), "slow_hot": (210, 40, 40), "fast_hot": (30, 150, 60)}
BAND_MV = 0.59
WIDTH = 1000
FONT = "DejaVu Sans"


class MissingResult(Exception):
    pass


def run_folder(results, bench, where):
    path = results / "spec" / bench / where
    if not path.is_dir():
        raise MissingResult(f"no run folder {path} (make signoff writes it)")
    return path


def columns(path):
    if not path.is_file():
        raise MissingResult(f"no data file {path}: the run predates the bench's wrdata lines")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    try:
        data = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        data = numpy.zeros((0, 0))
    if data.ndim != 2 or len(data) < 2 or data.shape[1] != len(names) or not numpy.isfinite(data).all():
        raise MissingResult(f"garbled data file {path}")
    return {name: data[:, index] for index, name in enumerate(names)}


def figure(path, name):
    if not path.is_file():
        raise MissingResult(f"no log {path}")
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", path.read_text(), re.MULTILINE)
    if not values:
        raise MissingResult(f"{path} prints no {name}")
    return float(values[-1])


def git(tree, *arguments):
    done = subprocess.run(["git", "-C", str(tree), *arguments], capture_output=True, text=True)
    if done.returncode != 0:
        raise MissingResult(f"git {' '.join(arguments)} failed in {tree}: {done.stderr.strip()}")
    return done.stdout.strip()


def provenance(results, tree, folders):
    commit = git(tree, "rev-parse", "--short", "HEAD")
    changed = git(tree, "status", "--porcelain", "--untracked-files=no", "--", "benches", "circuits", "layout", "signoff/jewref.toml")
    report = results / "report.json"
    if report.is_file():
        # the run hashed every input, so a tree that moved on since then is caught here
        for name, digest in json.loads(report.read_text())["inputs"].items():
            path = tree / name
            if name.startswith("build/"):
                continue
            if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
                raise MissingResult(f"{name} has changed since the run in {results}")
        run = "sign-off run"
    else:
        run = "signoff sim, not a sign-off run,"
    extracted = []
    for folder in folders:
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise MissingResult(f"no netlist {cells}")
        extracted.append("jr_core, extracted" in cells.read_text())
    netlist = "extracted jr_core" if all(extracted) else "jr_core schematic" if not any(extracted) else "jr_core extracted in some runs only"
    dirty = " with uncommitted changes" if changed else ""
    return f"{run} on commit {commit}{dirty}, {netlist}"


def colour(rgb, alpha=255):
    return pya.QColor(rgb[0], rgb[1], rgb[2], alpha)


def pen(rgb, width=1.6, dashed=False):
    line = pya.QPen(pya.QBrush(colour(rgb)), width)
    if dashed:
        line.setStyle(pya.Qt.DashLine)
    return line


def font(size, bold=False):
    face = pya.QFont(FONT)
    face.setPixelSize(size)
    face.setBold(bold)
    return face


def ticks(low, high, log):
    if log:
        return [10.0 ** power for power in range(math.ceil(math.log10(low) - 1e-9), math.floor(math.log10(high) + 1e-9) + 1)]
    raw = (high - low) / 6
    base = 10 ** math.floor(math.log10(raw))
    step = next(base * factor for factor in (1, 2, 2.5, 5, 10) if base * factor >= raw)
    first = math.ceil(low / step - 1e-9) * step
    return [first + index * step for index in range(int((high - first) / step + 1e-9) + 1)]


def label(value, log):
    if log and value >= 1e3:
        for unit, scale in (("G", 1e9), ("M", 1e6), ("k", 1e3)):
            if value >= scale:
                return f"{value / scale:g}{unit}"
    return f"{value:g}"


class Panel:
    def __init__(self, painter, box, x, y, xlabel, ylabel, xlog=False, ylog=False):
        self.painter = painter
        self.box = box
        self.x, self.y = x, y
        self.xlog, self.ylog = xlog, ylog
        self.xlabel, self.ylabel = xlabel, ylabel

    def map(self, values, limits, log, start, length):
        values = numpy.asarray(values, dtype=float)
        low, high = limits
        if log:
            values = numpy.log10(numpy.clip(values, low / 1e3, high * 1e3))
            low, high = math.log10(low), math.log10(high)
        else:
            span = high - low
            values = numpy.clip(values, low - 10 * span, high + 10 * span)
        return start + (values - low) / (high - low) * length

    def px(self, values):
        return self.map(values, self.x, self.xlog, self.box.left, self.box.width)

    def py(self, values):
        return self.map(values, self.y, self.ylog, self.box.bottom, -self.box.height)

    def frame(self):
        painter = self.painter
        painter.setFont(font(12))
        for value in ticks(*self.x, self.xlog):
            position = float(self.px(value))
            painter.setPen(pen((225, 225, 225), 1))
            painter.drawLine(pya.QLineF(position, self.box.top, position, self.box.bottom))
            painter.setPen(pen((0, 0, 0), 1))
            painter.drawText(pya.QRectF(position - 40, self.box.bottom + 4, 80, 16), int(pya.Qt.AlignHCenter), label(value, self.xlog))
        for value in ticks(*self.y, self.ylog):
            position = float(self.py(value))
            painter.setPen(pen((225, 225, 225), 1))
            painter.drawLine(pya.QLineF(self.box.left, position, self.box.right, position))
            painter.setPen(pen((0, 0, 0), 1))
            painter.drawText(pya.QRectF(self.box.left - 66, position - 8, 60, 16), int(pya.Qt.AlignRight), label(value, self.ylog))
        painter.setPen(pen((0, 0, 0), 1))
        painter.setBrush(pya.QBrush())
        painter.drawRect(self.box)
        painter.setFont(font(13))
        painter.drawText(pya.QRectF(self.box.left, self.box.bottom + 22, self.box.width, 18), int(pya.Qt.AlignHCenter), self.xlabel)
        painter.save()
        painter.translate(self.box.left - 56, self.box.top + self.box.height / 2)
        painter.rotate(-90)
        painter.drawText(pya.QRectF(-self.box.height / 2, -20, self.box.height, 18), int(pya.Qt.AlignHCenter), self.ylabel)
        painter.restore()

    def clipped(self):
        self.painter.setClipRect(self.box)

    def curve(self, x, y, rgb, dashed=False, width=1.6):
        self.clipped()
        path = pya.QPainterPath()
        for index, (across, up) in enumerate(zip(self.px(x), self.py(y))):
            if index == 0:
                path.moveTo(float(across), float(up))
            else:
                path.lineTo(float(across), float(up))
        self.painter.setPen(pen(rgb, width, dashed))
        self.painter.setBrush(pya.QBrush())
        self.painter.drawPath(path)
        self.painter.setClipping(False)

    def points(self, x, y, rgb):
        self.clipped()
        self.painter.setPen(pen(rgb, 1.4))
        self.painter.setBrush(pya.QBrush(colour((255, 255, 255))))
        for across, up in zip(self.px(x), self.py(y)):
            self.painter.drawEllipse(pya.QPointF(float(across), float(up)), 4.5, 4.5)
        self.painter.setClipping(False)

    def spread(self, x, low, high, rgb):
        self.clipped()
        path = pya.QPainterPath()
        across = self.px(numpy.concatenate([x, x[::-1]]))
        up = self.py(numpy.concatenate([high, low[::-1]]))
        path.moveTo(float(across[0]), float(up[0]))
        for point in zip(across[1:], up[1:]):
            path.lineTo(float(point[0]), float(point[1]))
        path.closeSubpath()
        self.painter.setPen(pen(rgb, 0.8))
        self.painter.setBrush(pya.QBrush(colour(rgb)))
        self.painter.drawPath(path)
        self.painter.setClipping(False)

    def band(self, low, high, rgb):
        self.clipped()
        top, bottom = float(self.py(high)), float(self.py(low))
        self.painter.fillRect(pya.QRectF(self.box.left, top, self.box.width, bottom - top), colour(rgb, 70))
        self.painter.setClipping(False)

    def limit(self, value, vertical=False, span=None):
        self.clipped()
        self.painter.setPen(pen((90, 90, 90), 1.2, dashed=True))
        if vertical:
            across = float(self.px(value))
            self.painter.drawLine(pya.QLineF(across, self.box.top, across, self.box.bottom))
        else:
            up = float(self.py(value))
            left, right = (self.box.left, self.box.right) if span is None else map(float, self.px(span))
            self.painter.drawLine(pya.QLineF(left, up, right, up))
        self.painter.setClipping(False)

    def note(self, text, x, y):
        self.painter.setPen(pen((60, 60, 60), 1))
        self.painter.setFont(font(12))
        self.painter.drawText(pya.QPointF(float(self.px(x)) + 4, float(self.py(y)) - 4), text)

    def legend(self, entries, right=True, top=True):
        painter = self.painter
        painter.setFont(font(12))
        metrics = pya.QFontMetricsF(font(12))
        width = max(metrics.horizontalAdvance(text) for text, _, _ in entries) + 44
        height = 18 * len(entries) + 8
        left = self.box.right - width - 8 if right else self.box.left + 8
        upper = self.box.top + 8 if top else self.box.bottom - height - 8
        painter.setPen(pen((160, 160, 160), 1))
        painter.setBrush(pya.QBrush(colour((255, 255, 255), 235)))
        painter.drawRect(pya.QRectF(left, upper, width, height))
        for index, (text, rgb, dashed) in enumerate(entries):
            middle = upper + 13 + 18 * index
            painter.setPen(pen(rgb, 1.8, dashed))
            painter.drawLine(pya.QLineF(left + 6, middle, left + 30, middle))
            painter.setPen(pen((0, 0, 0), 1))
            painter.drawText(pya.QPointF(left + 36, middle + 4), text)


class Sheet:
    def __init__(self, title, footnote, height=480):
        self.image = pya.QImage(WIDTH, height, pya.QImage.Format_RGB32)
        self.image.fill(colour((255, 255, 255)))
        self.image.setText("Description", f"{title}. {footnote}")
        self.painter = pya.QPainter(self.image)
        self.painter.setRenderHint(pya.QPainter.Antialiasing)
        self.painter.setPen(pen((0, 0, 0), 1))
        self.painter.setFont(font(15, bold=True))
        self.painter.drawText(pya.QRectF(0, 8, WIDTH, 22), int(pya.Qt.AlignHCenter), title)
        self.painter.setFont(font(11))
        self.painter.setPen(pen((80, 80, 80), 1))
        self.painter.drawText(pya.QRectF(10, height - 36, WIDTH - 20, 32), int(pya.Qt.AlignLeft) | int(pya.Qt.TextWordWrap), footnote)
        self.height = height

    def panels(self, count):
        gap = 90
        width = (WIDTH - 90 - 30 - (count - 1) * gap) / count
        return [pya.QRectF(90 + index * (width + gap), 44, width, self.height - 44 - 92) for index in range(count)]

    def finish(self):
        # the painter is destroyed here, since one left to the interpreter's exit outlives its image and crashes klayout
        self.painter.end()
        self.painter._destroy()
        return self.image


def settling(results, tree, corners):
    folders, events = [], {}
    for corner in corners:
        folder = run_folder(results, "settle", corner)
        folders.append(folder)
        for edge, name in (("rise", "t_rise_ns"), ("fall", "t_fall_ns")):
            data = columns(folder / f"settle_{edge}.dat")
            events[corner, edge] = (data["since"] * 1e9, numpy.abs(data["error"]) * 1e3, figure(folder / "run.log", name))
    sheet = Sheet("Settling into the 2 pF MDAC load, first rising and falling event (settle bench)",
                  f"{provenance(results, tree, folders)}. Error of the capacitor against VREF before the first event, from the switch gate's 50 % point.")
    for box, edge, title in zip(sheet.panels(2), ("rise", "fall"), ("rising event (from 0.5 V)", "falling event (from 1.1 V)")):
        panel = Panel(sheet.painter, box, (-0.2, 3.8), (1e-3, 1e3), f"time after the switch closes (ns), {title}", "|capacitor - VREF| (mV)", ylog=True)
        panel.band(1e-3, BAND_MV, (120, 200, 120))
        panel.frame()
        panel.limit(2.0, vertical=True)
        panel.note("2.0 ns", 2.0, 2e-3)
        panel.note("0.59 mV", 3.0, BAND_MV)
        entries = []
        for corner in corners:
            time, error, settled = events[corner, edge]
            panel.curve(time, error, COLOURS[corner])
            entries.append((f"{corner}, {settled:.3f} ns", COLOURS[corner], False))
        panel.legend(entries)
    return "settling.png", sheet.finish()


def supply_rejection(results, tree, corners):
    folders, sweeps, sampled = [], {}, {}
    for corner in corners:
        folder = run_folder(results, "psrr", corner)
        folders.append(folder)
        data = columns(folder / "psrr_ac.dat")
        sweeps[corner] = (data["frequency"], data["rejection_db"])
        sampled[corner] = [figure(folder / "post.log", f"psrr_{name}_db") for name in ("10k", "100k", "1m")]
    sheet = Sheet("Rejection of the 1.2 V rail at VREF (psrr bench)",
                  f"{provenance(results, tree, folders)}. Lines: .ac of the held load. Circles: step response sampled on the switched load.")
    panel = Panel(sheet.painter, sheet.panels(1)[0], (1, 1e8), (0, 100), "frequency (Hz)", "PSRR (dB)", xlog=True)
    panel.frame()
    panel.limit(40, span=(1, 1e6))
    panel.note("40 dB, DC to 1 MHz", 1.5, 40)
    entries = []
    for corner in corners:
        frequency, rejection = sweeps[corner]
        panel.curve(frequency, rejection, COLOURS[corner])
        panel.points([1e4, 1e5, 1e6], sampled[corner], COLOURS[corner])
        entries.append((f"{corner}, {sampled[corner][2]:.2f} dB at 1 MHz sampled", COLOURS[corner], False))
    panel.legend(entries, top=False)
    return "psrr.png", sheet.finish()


def dac_transfer(path):
    """VREF in mV by code from the dac bench's data file, whose sweep runs down from code 255
    with the code as its first column."""
    data = columns(path)
    code = next(iter(data.values()))
    return data["vref_mv"][numpy.argsort(code)]


def trim_dac(results, tree, corners):
    folders, transfers = [], {}
    for corner in corners:
        folder = run_folder(results, "dac", corner)
        folders.append(folder)
        transfers[corner] = dac_transfer(folder / "dac.dat")
    samples = sorted((results / "spec" / "dac").glob("typical_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise MissingResult(f"no mismatch samples of the dac bench under {results / 'spec' / 'dac'}")
    spread = [dac_transfer(folder / "dac.dat") for folder in samples]
    folders += samples
    for vref in list(transfers.values()) + spread:
        if len(vref) != 256:
            raise MissingResult("a dac.dat holds other than 256 codes")
    sheet = Sheet("Trim DAC: VREF against code and the step of each code (dac bench)",
                  f"{provenance(results, tree, folders)}. Right: smallest to largest step over {len(samples)} mismatch samples at typical (grey), and the nominal typical run.")
    codes = numpy.arange(256)
    left, right = sheet.panels(2)
    panel = Panel(sheet.painter, left, (0, 256), (740, 860), "trim code", "VREF (mV)")
    panel.frame()
    for corner in corners:
        panel.curve(codes, transfers[corner], COLOURS[corner])
    panel.legend([(corner, COLOURS[corner], False) for corner in corners])
    panel = Panel(sheet.painter, right, (0, 256), (0.25, 0.5), "trim code", "step to the next code (mV)")
    panel.frame()
    steps = numpy.array([vref[:-1] - vref[1:] for vref in spread])
    panel.spread(codes[:-1], steps.min(axis=0), steps.max(axis=0), (190, 190, 190))
    if "typical" in transfers:
        panel.curve(codes[:-1], transfers["typical"][:-1] - transfers["typical"][1:], COLOURS["typical"])
    for value in (0.30, 0.45):
        panel.limit(value)
    panel.note("0.30 mV", 4, 0.30)
    panel.note("0.45 mV", 4, 0.45)
    return "trim_dac.png", sheet.finish()


def start_up(results, tree, corners):
    folders, enable, power = [], {}, {}
    for corner in corners:
        folder = run_folder(results, "startup", corner)
        folders.append(folder)
        for code in (128, 255):
            data = columns(folder / f"startup_{code}.dat")
            enable[corner, code] = (data["since"] * 1e9, numpy.abs(data["error"]) * 1e3)
        data = columns(folder / "startup_power.dat")
        power[corner] = (data["time"] * 1e6, numpy.abs(data["error"]) * 1e3)
        power[corner] += (figure(folder / "run.log", "t_start_ns"), figure(folder / "run.log", "t_power_up_ns"))
    sheet = Sheet("Start-up: from EN with the bias up, and both rails from 0 V (startup bench)",
                  f"{provenance(results, tree, folders)}. Error of VREF against its settled value at code 128; left, dashed: code 255.")
    left, right = sheet.panels(2)
    panel = Panel(sheet.painter, left, (-100, 1100), (1e-3, 1e3), "time after EN (ns)", "|VREF error| (mV)", ylog=True)
    panel.band(1e-3, BAND_MV, (120, 200, 120))
    panel.frame()
    panel.limit(1000, vertical=True)
    panel.note("1 us", 1000, 2e-3)
    panel.note("0.59 mV", -90, BAND_MV)
    for corner in corners:
        panel.curve(*enable[corner, 128], COLOURS[corner])
        panel.curve(*enable[corner, 255], COLOURS[corner], dashed=True, width=1.2)
    panel.legend([(f"{corner}, {power[corner][2]:.0f} ns", COLOURS[corner], False) for corner in corners])
    panel = Panel(sheet.painter, right, (0, 25), (1e-3, 1e3), "time after both rails start from 0 V (us)", "|VREF error| (mV)", ylog=True)
    panel.band(1e-3, BAND_MV, (120, 200, 120))
    panel.frame()
    panel.limit(20, vertical=True)
    panel.note("20 us", 20, 2e-3)
    for corner in corners:
        panel.curve(*power[corner][:2], COLOURS[corner])
    panel.legend([(f"{corner}, {power[corner][3] / 1e3:.1f} us", COLOURS[corner], False) for corner in corners])
    return "startup.png", sheet.finish()


def main(results, out, tree, corners):
    results, out, tree = Path(results), Path(out), Path(tree)
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise MissingResult(f"unknown corners {unknown}")
    images = [plot(results, tree, corners) for plot in (settling, supply_rejection, trim_dac, start_up)]
    for name, image in images:
        path = out / name
        if not image.save(str(path), "PNG"):
            raise MissingResult(f"could not write {path}")
        print(f"{path}: {path.stat().st_size} bytes")


# klayout -rd results=... -rd out=... sets these; corners narrows the run for a partial check
settings = globals()
try:
    main(settings.get("results", "build/signoff/jewref"), settings.get("out", "doc"), settings.get("tree", "."),
         settings.get("corners", ",".join(CORNERS)).split(","))
except MissingResult as problem:
    print(f"datasheet plots: {problem}", file=sys.stderr)
    sys.exit(1)
