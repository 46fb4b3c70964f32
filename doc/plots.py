"""Draws the datasheet's PNGs in doc/ from signoff sim runs and the model's spectrum record.

python3 doc/plots.py [--runs DIR] [--records DIR] [--run BENCH=DIR] [--command BENCH=TEXT] PLOT...

A bench's run is DIR/BENCH, and its command the text of DIR/BENCH.done that `make plots` leaves.
"""
import argparse
import re
import textwrap
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))
from record import HOLD_DELAY, MeasError, at, crossings, held, read_table  # noqa: E402

DOC = ROOT / "doc"
SIZE = (6.4, 4.0)
DPI = 100
MAX_BYTES = 100_000
HELD_COLUMNS = ["time", "phi2", "phi1e", "vid", "vod"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

SETTLE_AFTER = 500e-9
LONG_HOLD = 300e-9
SETTLE_TOLERANCE = 1e-3
SETTLE_SPAN = 120e-9

SFDR_AFTER = 2000e-9
SFDR_COUNT = 64
SAMPLE_RATE = 10e6
FULL_SCALE = 0.5
SPECTRUM_RECORD = "spectrum_tt.txt"
SPECTRUM_COUNT = 4096
RECORD_OUTPUT = ("vod", "vod_held", "held", "vout", "out")

TAIL_FREQUENCIES = {"rout_ratio_1mhz": 1e6, "rout_ratio_3mhz": 3e6, "rout_ratio_10mhz": 10e6}
TAIL_RATIO_AT = 0.25
TAIL_REFERENCE = 0.6
TAIL_RATIO_LIMIT = 10

LOOPS = (("dmloop", "differential hold loop", ("hold",)),
         ("cmloop", "common-mode loop", ("hold", "track")),
         ("tailloop", "tail source loop", ("hold", "track")))

VICM_COLORS = {0.75: "tab:blue", 1.05: "tab:red"}

OFFSET_SAMPLES = 40
FUNCTION_AFTER = 500e-9
FUNCTION_COUNT = 8


class Run:
    def __init__(self, bench, folder, command):
        self.bench = bench
        self.folder = Path(folder)
        self.command = command
        if not (self.folder / "spec" / bench).is_dir():
            raise MeasError(f"{self.folder}: no run of bench {bench} (run: {command})")

    def cases(self):
        cases = sorted(path for path in (self.folder / "spec" / self.bench).iterdir() if path.is_dir())
        if not cases:
            raise MeasError(f"{self.folder}: bench {self.bench} has no run folder")
        return cases

    def blocks(self):
        """Blocks from layout and from schematic: the run's netlists, and cells a deck includes."""
        netlists = sorted((self.folder / "netlists").glob("*.spice"))
        if not netlists:
            raise MeasError(f"{self.folder}/netlists: no netlist, so the view is unknown")
        drawn = {path.name.split(".")[0]: not path.name.endswith(".schematic.spice") for path in netlists}
        extracted = [name for name, layout in drawn.items() if layout]
        schematic = {name for name, layout in drawn.items() if not layout}
        deck = self.cases()[0] / "run.sp"
        if deck.is_file():
            schematic |= set(re.findall(r"(?im)^\.subckt\s+(tamsa_\w+)", deck.read_text()))
        return extracted, sorted(schematic - set(extracted))

    def view(self):
        extracted, schematic = self.blocks()
        if not extracted:
            return "every block from its schematic"
        if not schematic:
            return f"{words(extracted)} extracted"
        source = "its schematic" if len(schematic) == 1 else "their schematics"
        return f"{words(extracted)} extracted, {words(schematic)} from {source}"

    def short_view(self):
        extracted, _ = self.blocks()
        return "extracted " + words(extracted) if extracted else "schematic"

    def caption(self):
        return f"{self.command}\n{self.view()}"


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def shared(commands, benches):
    """One command line for several benches when they differ only in the bench's name."""
    forms = {re.sub(rf"\b{bench}\b", "BENCH", command) for command, bench in zip(commands, benches)}
    if len(forms) == 1:
        return f"{forms.pop()}, BENCH = {', '.join(benches)}"
    return "\n".join(commands)


def corner(case):
    """Corner name, supply and temperature of one run folder, from its deck or a command's header."""
    deck = next((case / name for name in ("run.sp", "header.spice") if (case / name).is_file()), None)
    if deck is None:
        raise MeasError(f"{case}: no run.sp or header.spice")
    text = deck.read_text()
    vdd = re.search(r"(?im)^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", text)
    temp = re.search(r"(?im)^\.temp\s+([-+0-9.eE]+)", text)
    if not vdd or not temp:
        raise MeasError(f"{deck}: no .param vdd or .temp line")
    return case.name.split("_")[0], float(vdd[1]), float(temp[1])


def corner_text(case):
    name, vdd, temp = corner(case)
    return f"{name} ({vdd:g} V, {temp:g} C)"


def printed(path, names):
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    found = dict(match.groups() for match in map(FIGURE.match, path.read_text().splitlines()) if match)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasError(f"{path}: no {', '.join(missing)}")
    return {name: float(found[name]) for name in names}


def vicm(case):
    match = re.search(r"vicm_([0-9.]+)", case.name)
    if not match:
        raise MeasError(f"{case}: no vicm in the folder name")
    return float(match[1])


def vicm_color(case):
    level = vicm(case)
    if level not in VICM_COLORS:
        raise MeasError(f"{case}: no colour for VICM {level:g} V")
    return VICM_COLORS[level]


# characters of a caption line at its font size across the figure
CAPTION_WIDTH = 135


def figure(**options):
    fig = plt.figure(figsize=SIZE, dpi=DPI)
    fig.set_layout_engine("constrained", **options)
    return fig


def save(fig, name, caption):
    caption = "\n".join(textwrap.fill(line, CAPTION_WIDTH) for line in caption.split("\n"))
    fig.text(0.5, 0.0, caption, ha="center", va="bottom", fontsize=6, color="0.3")
    lines = caption.count("\n") + 1
    fig.get_layout_engine().set(rect=(0, 0.025 * lines, 1, 1 - 0.025 * lines))
    path = DOC / name
    fig.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py",
                                         "Description": f"Generated by doc/plots.py from: {caption}"})
    plt.close(fig)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise MeasError(f"{path}: {size} bytes, more than {MAX_BYTES}")
    print(f"wrote {path.relative_to(ROOT)} ({size // 1000} kB)")


def held_table(case):
    return read_table(str(case / "held.txt"), HELD_COLUMNS)


def settling(runs, records):
    run = runs("settle")
    fig = figure()
    axis = fig.add_subplot()
    colors = iter(["tab:blue", "tab:cyan", "tab:red", "tab:orange"])
    for case in run.cases():
        _, vdd, _ = corner(case)
        table = held_table(case)
        time, vod = table["time"], table["vod"]
        samples = held(table, vdd, SETTLE_AFTER)
        ends = crossings(time, table["phi2"], vdd / 2, rising=False)
        drawn = 0
        for index, start in enumerate(samples["start"]):
            later = ends[ends > start]
            if index == 0 or len(later) == 0 or later[0] - start < LONG_HOLD:
                continue
            final = at(time, vod, later[0] - 1e-9)[0]
            step = final - samples["vod"][index - 1]
            window = (time >= start) & (time <= start + SETTLE_SPAN)
            error = 100 * np.abs(vod[window] - final) / abs(step)
            label = f"VICM {vicm(case):g} V, {step:+.2f} V step"
            axis.semilogy(1e9 * (time[window] - start), np.maximum(error, 1e-6), color=next(colors),
                          lw=1.2, label=label)
            drawn += 1
        if drawn == 0:
            raise MeasError(f"{case}/held.txt: no hold of {LONG_HOLD * 1e9:g} ns after a step")
    axis.axhline(100 * SETTLE_TOLERANCE, color="k", ls="--", lw=0.8)
    axis.axvline(1e9 * HOLD_DELAY, color="k", ls=":", lw=0.8)
    axis.text(1e9 * HOLD_DELAY + 1, 2e2 * SETTLE_TOLERANCE, f"{1e9 * HOLD_DELAY:g} ns", fontsize=8)
    axis.text(1e9 * SETTLE_SPAN - 1, 130 * SETTLE_TOLERANCE, "0.1 %", fontsize=8, ha="right")
    axis.set(xlim=(0, 1e9 * SETTLE_SPAN), ylim=(1e-4, 200), xlabel="time after hold start (ns)",
             ylabel="error against final value (%)",
             title=f"Held differential output settling, {corner_text(run.cases()[0])}, {run.short_view()}")
    axis.title.set_fontsize(9)
    axis.grid(True, which="major", lw=0.3)
    axis.legend(fontsize=7, loc="upper right")
    save(fig, "settling.png", run.caption())


def dbfs(samples):
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / len(samples)
    spectrum[0] /= 2
    return 20 * np.log10(np.maximum(spectrum, 1e-12) / FULL_SCALE)


def sfdr_of(levels):
    tone = 1 + int(np.argmax(levels[1:]))
    spurs = np.delete(levels, [0, tone])
    return tone, levels[tone] - spurs.max()


def model_record(records):
    path = Path(records) / SPECTRUM_RECORD
    if not path.is_file():
        raise MeasError(f"{path}: no model record; `make spectrum` writes it, so the spectrum plot"
                        " is not drawn")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    header, rows = None, []
    for number, line in enumerate(lines, start=1):
        fields = line.lstrip("#").split()
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if rows:
                raise MeasError(f"{path}:{number}: not a number: {line.strip()}")
            header = fields
    if header is None:
        raise MeasError(f"{path}: no header line naming the columns")
    output = next((name for name in RECORD_OUTPUT if name in header), None)
    if output is None:
        raise MeasError(f"{path}: no held output column ({' or '.join(RECORD_OUTPUT)}) in {' '.join(header)}")
    if any(len(row) != len(header) for row in rows):
        raise MeasError(f"{path}: a row's field count differs from the header's {len(header)}")
    values = np.array([row[header.index(output)] for row in rows])
    if len(values) < SPECTRUM_COUNT:
        raise MeasError(f"{path}: {len(values)} held samples, expected {SPECTRUM_COUNT}")
    return path, values[-SPECTRUM_COUNT:]


def record_origin():
    """The parameters' source that doc/records.md gives for the spectrum record."""
    path = DOC / "records.md"
    if not path.is_file():
        raise MeasError(f"{path}: no such file, so the model record's parameters are unknown")
    section = re.search(r"(?ms)^## Spectrum\n(.*?)(?=^## |\Z)", path.read_text())
    origin = section and re.search(r"Parameters: ([^\n]*?)\.?$", section[1], re.M)
    if not origin:
        raise MeasError(f"{path}: no Parameters line in the Spectrum section")
    return f"model parameters: {origin[1]}"


def spectrum(runs, records):
    record_path, model = model_record(records)
    run = runs("sfdr")
    case = run.cases()[0]
    _, vdd, _ = corner(case)
    samples = held(held_table(case), vdd, SFDR_AFTER)["vod"]
    if len(samples) < SFDR_COUNT:
        raise MeasError(f"{case}/held.txt: {len(samples)} held samples, expected {SFDR_COUNT}")
    fig = figure()
    left, right = fig.subplots(1, 2, sharey=True)
    for axis, record, name, color in ((left, samples[:SFDR_COUNT], run.short_view(), "tab:blue"),
                                      (right, model, "model", "tab:red")):
        levels = dbfs(record)
        tone, sfdr = sfdr_of(levels)
        frequency = np.arange(len(levels)) * SAMPLE_RATE / len(record) / 1e6
        if len(record) <= SFDR_COUNT:
            axis.vlines(frequency, -160, levels, color=color, lw=1)
            axis.plot(frequency, levels, ".", color=color, ms=3)
        else:
            axis.plot(frequency, levels, color=color, lw=0.5)
        axis.set_title(f"{name}, {len(record)} points\ntone {frequency[tone]:.3f} MHz, SFDR {sfdr:.1f} dB",
                       fontsize=8)
        axis.set(xlim=(0, SAMPLE_RATE / 2e6), ylim=(-160, 10), xlabel="frequency (MHz)")
        axis.grid(True, lw=0.3)
    left.set_ylabel("held differential output (dBFS)")
    fig.suptitle(f"Held output spectrum of a full-scale tone, {corner_text(case)}", fontsize=9)
    save(fig, "spectrum.png", f"left: {run.command}\n{run.view()}\n"
                              f"right: the model's held samples in {record_path} from make spectrum\n"
                              f"{record_origin()}; 0 dBFS is a 1 Vpp differential sine")


def tail(runs, records):
    run = runs("tail")
    case = run.cases()[0]
    _, vdd, _ = corner(case)
    current = read_table(str(case / "tail_dc.txt"), ["x_v", "i_tail_a"], rising=False)
    rout = read_table(str(case / "tail_rout.txt"), ["vdx", "rout_tail_ohm", "rout_single_ohm"], rising=False)
    ratio = np.abs(rout["rout_tail_ohm"]) / np.abs(rout["rout_single_ohm"])
    high = printed(case / "run.log", TAIL_FREQUENCIES)
    low = np.nonzero(np.abs(rout["vdx"] - TAIL_RATIO_AT) < 1e-3)[0]
    if len(low) != 1:
        raise MeasError(f"{case}/tail_rout.txt: no single row at vdd - x = {TAIL_RATIO_AT} V")

    fig = figure()
    grid = fig.add_gridspec(2, 2)
    top = fig.add_subplot(grid[0, 0])
    bottom = fig.add_subplot(grid[1, 0], sharex=top)
    side = fig.add_subplot(grid[:, 1])
    headroom = vdd - current["x_v"]
    order = np.argsort(headroom)
    top.plot(headroom[order], 1e6 * current["i_tail_a"][order], color="tab:blue")
    top.axvline(TAIL_REFERENCE, color="k", ls=":", lw=0.8)
    top.set(ylabel="tail current (uA)")
    top.tick_params(labelbottom=False)
    order = np.argsort(rout["vdx"])
    negative = rout["rout_tail_ohm"] < 0
    bottom.semilogy(rout["vdx"][order], ratio[order], ":", color="tab:red", lw=0.8)
    bottom.semilogy(rout["vdx"][~negative], ratio[~negative], "o", color="tab:red", ms=4, label="Rout > 0")
    if negative.any():
        bottom.semilogy(rout["vdx"][negative], ratio[negative], "o", mfc="none", color="tab:red", ms=4,
                        label="Rout < 0")
    bottom.axhline(TAIL_RATIO_LIMIT, color="k", ls="--", lw=0.8)
    bottom.set(xlabel="vdd - x (V)", ylabel="|Rout| ratio at 1 Hz")
    bottom.legend(fontsize=7, loc="lower right")
    frequency = np.array([1.0] + list(TAIL_FREQUENCIES.values()))
    values = np.array([ratio[low[0]]] + list(high.values()))
    side.loglog(frequency, values, "o:", color="tab:red", ms=4, lw=0.8)
    side.axhline(TAIL_RATIO_LIMIT, color="k", ls="--", lw=0.8)
    side.set(xlabel="frequency (Hz)", ylabel=f"|Rout| ratio at vdd - x = {TAIL_RATIO_AT} V")
    for axis in (top, bottom, side):
        axis.grid(True, lw=0.3, which="major")
    fig.suptitle(f"Low-voltage tail source, {corner_text(case)}, {run.short_view()}", fontsize=9)
    save(fig, "tail.png", f"{run.caption()}\nRout ratio: the tail's over that of one transistor of"
                          " M2's size at the same current")


def loop_gain(path):
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: expected finite rows of frequency, real and imaginary part")
    gain = data[:, 1] + 1j * data[:, 2]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # the decks' convention: the low-frequency phase lies in -180..180 deg, 0 for a negative loop
    phase -= 360 * np.floor((phase[0] + 180) / 360)
    return data[:, 0], 20 * np.log10(np.abs(gain)), phase


def loops(runs, records):
    fig = figure(w_pad=0.02, h_pad=0.02)
    axes = fig.subplots(2, 3, sharex=True)
    commands = []
    for column, (bench, title, modes) in enumerate(LOOPS):
        run = runs(bench)
        commands.append(run.command)
        margins = []
        for case in run.cases():
            log = case / "run.log" if (case / "run.log").is_file() else case / "command.log"
            figures = printed(log, [f"pm_{mode}_deg" for mode in modes])
            for mode in modes:
                frequency, magnitude, phase = loop_gain(case / f"{bench}_{mode}.txt")
                style = dict(color=vicm_color(case),
                             ls="-" if mode == "hold" else "--", lw=1)
                axes[0, column].semilogx(frequency, magnitude, **style)
                axes[1, column].semilogx(frequency, phase, **style)
                margins.append(figures[f"pm_{mode}_deg"])
        axes[0, column].set_title(f"{bench}: {title}\nPM {min(margins):.1f} to {max(margins):.1f} deg",
                                  fontsize=8)
        axes[0, column].axhline(0, color="k", lw=0.6)
        axes[1, column].axhline(-180, color="k", lw=0.6)
        axes[1, column].set_xlabel("frequency (Hz)", fontsize=8)
        for axis in axes[:, column]:
            axis.grid(True, lw=0.3)
            axis.tick_params(labelsize=7)
            axis.set_xlim(1e3, 1e10)
            axis.set_xticks([1e3, 1e5, 1e7, 1e9])
    keys = [Line2D([], [], color=color, lw=1) for color in VICM_COLORS.values()]
    keys += [Line2D([], [], color="k", lw=1), Line2D([], [], color="k", ls="--", lw=1)]
    labels = [f"VICM {level:g} V" for level in VICM_COLORS] + ["hold", "track"]
    axes[0, 0].legend(keys, labels, fontsize=6, loc="lower left")
    axes[0, 0].set_ylabel("loop gain (dB)", fontsize=8)
    axes[1, 0].set_ylabel("loop phase (deg)", fontsize=8)
    first = runs("dmloop")
    fig.suptitle(f"Loop gains in hold and track, {corner_text(first.cases()[0])}, {first.short_view()}",
                 fontsize=9)
    views = {bench: runs(bench).view() for bench, _, _ in LOOPS}
    view = views["dmloop"] if len(set(views.values())) == 1 else \
        "; ".join(f"{bench}: {text}" for bench, text in views.items())
    save(fig, "loops.png", f"{shared(commands, [bench for bench, _, _ in LOOPS])}\n{view}")


def offset(runs, records):
    run = runs("offset")
    values, where = [], None
    for case in run.cases():
        values.append(printed(case / "post.log", ["vos_mv"])["vos_mv"])
        where = where or case
    if len(values) != OFFSET_SAMPLES:
        raise MeasError(f"{run.folder}: {len(values)} offset samples, expected {OFFSET_SAMPLES}")
    values = np.array(values)
    fig = figure()
    axis = fig.add_subplot()
    edges = np.arange(np.floor(values.min() * 2) / 2, np.ceil(values.max() * 2) / 2 + 0.5, 0.5)
    axis.hist(values, bins=edges, color="tab:blue", edgecolor="white")
    axis.axvline(values.mean(), color="k", ls="--", lw=0.8)
    axis.text(0.02, 0.95, f"{len(values)} fixed-seed mismatch samples\nmean {values.mean():.2f} mV\n"
                          f"standard deviation {values.std(ddof=1):.2f} mV",
              transform=axis.transAxes, va="top", fontsize=8)
    axis.set(xlabel="input-referred hold offset (mV)", ylabel="samples",
             title=f"Hold offset, {corner_text(where)}, {run.short_view()}")
    axis.title.set_fontsize(9)
    axis.yaxis.get_major_locator().set_params(integer=True)
    axis.grid(True, axis="y", lw=0.3)
    save(fig, "offset.png", run.caption())


def held_plot(runs, records):
    run = runs("function")
    cases = [case for case in run.cases() if "vicm_" in case.name] or run.cases()
    fig = figure()
    left, right = fig.subplots(1, 2)
    line = np.array([-0.5, 0.5])
    left.plot(line, line, color="0.6", lw=0.8)
    right.axhline(0, color="0.6", lw=0.8)
    colors = iter(["tab:blue", "tab:green", "tab:red", "tab:orange"])
    for case in cases:
        _, vdd, _ = corner(case)
        samples = held(held_table(case), vdd, FUNCTION_AFTER)
        if len(samples["vod"]) != FUNCTION_COUNT:
            raise MeasError(f"{case}/held.txt: {len(samples['vod'])} held samples, expected {FUNCTION_COUNT}")
        vid, vod = samples["vid"], samples["vod"]
        order = np.argsort(vid)
        label = f"VICM {vicm(case):g} V" if "vicm_" in case.name else "the deck's VICM"
        color = next(colors)
        left.plot(vid, vod, "o", color=color, ms=4, mfc="none", label=label)
        right.plot(vid[order], 1e3 * (vod - vid)[order], "o-", color=color, ms=4, lw=0.8, label=label)
    left.set(xlabel="sampled differential input (V)", ylabel="held differential output (V)")
    right.set(xlabel="sampled differential input (V)", ylabel="held output - sampled input (mV)")
    right.legend(fontsize=7)
    for axis in (left, right):
        axis.grid(True, lw=0.3)
    fig.suptitle(f"Held output {1e9 * HOLD_DELAY:g} ns after hold start, {corner_text(cases[0])},"
                 f" {run.short_view()}", fontsize=9)
    save(fig, "held.png", run.caption())


PLOTS = {"settling": settling, "spectrum": spectrum, "tail": tail, "loops": loops, "offset": offset,
         "held": held_plot}


def pairs(items, option):
    result = {}
    for item in items:
        name, equal, value = item.partition("=")
        if not equal or not name or not value:
            raise SystemExit(f"{option} {item}: expected BENCH=VALUE")
        result[name] = value
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/plots")
    parser.add_argument("--records", default="build/records")
    parser.add_argument("--run", action="append", default=[], metavar="BENCH=DIR")
    parser.add_argument("--command", action="append", default=[], metavar="BENCH=TEXT")
    parser.add_argument("plots", nargs="+", choices=sorted(PLOTS))
    args = parser.parse_args()
    folders, commands = pairs(args.run, "--run"), pairs(args.command, "--command")

    def runs(bench):
        folder = Path(folders.get(bench, Path(args.runs) / bench))
        command = commands.get(bench)
        if command is None:
            stamp = Path(args.runs) / f"{bench}.done"
            if not stamp.is_file():
                raise MeasError(f"{stamp}: no command for bench {bench}; run `make plots` or give --command")
            command = stamp.read_text().strip()
        return Run(bench, folder, command)

    failed = []
    for name in args.plots:
        try:
            PLOTS[name](runs, args.records)
        except (MeasError, OSError, ValueError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"error: not drawn: {' '.join(failed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
