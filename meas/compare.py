import argparse
import csv
import os
import re
import tomllib
from pathlib import Path

import numpy as np

from record import HOLD_DELAY, MeasError, at, emit, held, hold_starts, main, read_table, run_folder, supply

CURRENT_COLUMNS = ["time", "phi2", "m2_id", "m1_id", "m2_vsd", "m1_vsd"]
SPAN_COLUMNS = ["time", "phi2", "phi1e", "vid", "vod", "vic", "m2_id", "m2_vsd"]
MODES = {0.75: "075", 0.90: "090", 1.05: "105"}
VARIANTS = {"lvtail": "low-voltage tail", "plain": "plain tail"}
CURRENT_TOLERANCE_PCT = 2.0
SCHEMATIC_CELLS = {"tamsa_sampler", "tamsa_lvtail", "tamsa_cmfb", "tamsa_bias"}
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
ROW = re.compile(r"^row (\S+), ([^:]+):")
VIEW = re.compile(r"Schematic of ([\w, ]+);")


def current(args):
    vdd = supply()
    table = read_table(os.path.join(run_folder(), args.file), CURRENT_COLUMNS)
    starts = hold_starts(table, vdd, args.after)
    if len(starts) == 0:
        raise MeasError(f"no hold start after {args.after:.4g} s")
    instant = starts[-1] + HOLD_DELAY
    m2, m1, m2_vsd, m1_vsd = (at(table["time"], table[name], instant)[0] for name in CURRENT_COLUMNS[2:])
    if m2 == 0 or np.sign(m2) != np.sign(m1):
        raise MeasError(f"M1 and M2 currents {m1:.4g} and {m2:.4g} A do not flow the same way")
    emit("m2_id_ua", 1e6 * abs(m2))
    emit("m1_id_ua", 1e6 * abs(m1))
    emit("m2_vsd_v", m2_vsd)
    emit("m1_vsd_v", m1_vsd)
    emit("held_at_ns", 1e9 * instant)


def span(args):
    vdd = supply()
    table = read_table(os.path.join(run_folder(), args.file), SPAN_COLUMNS)
    samples = held(table, vdd, args.after)
    modes = np.round(at(table["time"], table["vic"], samples["sampled_at"]), 2)
    instants = samples["start"] + HOLD_DELAY
    currents = 1e6 * np.abs(at(table["time"], table["m2_id"], instants))
    if sorted(set(modes)) != sorted(MODES):
        raise MeasError(f"common modes {sorted(set(modes))} are not 0.75, 0.90 and 1.05 V")
    mean = {mode: currents[modes == mode].mean() for mode in MODES}
    for mode, suffix in MODES.items():
        emit(f"m2_ua_{suffix}", mean[mode])
    emit("m2_span_pct", 100 * (max(mean.values()) - min(mean.values())) / mean[0.90])
    emit("m2_vsd_min_v", at(table["time"], table["m2_vsd"], instants).min())


class Circuit:
    """Figures of one circuit's runs under build/compare, with what could not be read."""

    def __init__(self, work, name, samples):
        self.work = Path(work)
        self.name = name
        self.label = VARIANTS[name]
        self.samples = samples
        self.copy = self.work / name
        self.failures = []
        self.logs = {}

    def fail(self, text):
        self.failures.append(f"{self.label}: {text}")
        return None

    def log(self, run):
        """Command, exit status, row verdicts and schematic cells of one logged run."""
        if run in self.logs:
            return self.logs[run]
        path = self.work / "logs" / f"{self.name}.{run}.log"
        entry = None
        if not path.is_file():
            self.fail(f"no log of the {run} run ({path})")
        else:
            lines = path.read_text().splitlines()
            status = [line for line in lines if line.startswith("exit status ")]
            if not lines or not lines[0].startswith("command: ") or len(status) != 1:
                self.fail(f"{path}: no command line or exit status")
            else:
                view = [VIEW.search(line) for line in lines]
                view = [match for match in view if match]
                entry = {
                    "path": path,
                    "command": lines[0][len("command: "):],
                    "status": int(status[0].split()[-1]),
                    "rows": [ROW.match(line).groups() for line in lines if ROW.match(line)],
                    "schematic": {cell.strip() for cell in view[-1][1].split(",")} if view else None,
                }
        self.logs[run] = entry
        return entry

    def simulated(self, run):
        """The run's log, if it ran on the compared view: OTA extracted, the rest schematic."""
        entry = self.log(run)
        if entry is None:
            return None
        if entry["status"] != 0 and not any(verdict.startswith("missed") for _, verdict in entry["rows"]):
            return self.fail(f"the {run} run exited {entry['status']} with no missed row ({entry['path']})")
        if entry["schematic"] is None:
            return self.fail(f"the {run} run names no view ({entry['path']})")
        if entry["schematic"] != SCHEMATIC_CELLS:
            cells = ", ".join(sorted(entry["schematic"]))
            return self.fail(f"the {run} run simulated the schematics of {cells}, not of "
                             f"{', '.join(sorted(SCHEMATIC_CELLS))} with tamsa_ota extracted")
        return entry

    def built(self):
        for step in ("patch", "make", "config"):
            path = self.work / "logs" / f"{self.name}.{step}.log"
            if path.is_file():
                entry = self.log(step)
                if entry and entry["status"] != 0:
                    self.fail(f"{entry['command']} exited {entry['status']} ({path})")

    def figures(self, path):
        if not path.is_file():
            return self.fail(f"{path}: no such file")
        found = {}
        for line in path.read_text().splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    found[match[1]] = float(match[2])
                except ValueError:
                    return self.fail(f"{path}: not a number: {line}")
        return found

    def values(self, run):
        path = self.copy / "build" / "signoff" / f"compare_{run}" / "spec" / "values.csv"
        if not path.is_file():
            return self.fail(f"{path}: no such file")
        with open(path, newline="") as handle:
            return [(row["row"], row["where"], row["value"]) for row in csv.DictReader(handle)]

    def number(self, text, where):
        try:
            value = float(text)
        except ValueError:
            return self.fail(f"{where}: not a number: {text}")
        if not np.isfinite(value):
            return self.fail(f"{where}: not finite")
        return value

    def tail_current(self):
        if self.simulated("current") is None:
            return None
        post = self.copy / "build/signoff/compare_current/spec/m2_current/tt/post.log"
        found = self.figures(post)
        if found is None:
            return None
        missing = [name for name in ("m2_id_ua", "m1_id_ua", "m2_vsd_v", "m1_vsd_v") if name not in found]
        if missing:
            return self.fail(f"{post}: no {', '.join(missing)}")
        return found

    def settled(self, corner):
        if self.simulated("settled") is None:
            return None
        post = self.copy / f"build/signoff/compare_settled/spec/cmshift_settled/{corner}/post.log"
        found = self.figures(post)
        if found is None:
            return None
        names = ["dvod_mv", "m2_span_pct", "m2_vsd_min_v", *(f"m2_ua_{suffix}" for suffix in MODES.values())]
        missing = [name for name in names if name not in found]
        if missing:
            return self.fail(f"{post}: no {', '.join(missing)}")
        return found

    def offset(self):
        if self.simulated("tt") is None:
            return None
        values = self.values("tt")
        if values is None:
            return None
        where = f"tt, sigma of {self.samples} samples"
        sigma = [value for row, place, value in values if row == "offset_sigma" and place == where]
        if len(sigma) != 1:
            return self.fail(f"no offset_sigma figure '{where}' in the tt run")
        folder = self.copy / "build/signoff/compare_tt/spec/offset"
        vos = []
        for sample in range(1, self.samples + 1):
            found = self.figures(folder / f"tt_sample_{sample}" / "post.log")
            if found is None:
                return None
            if "vos_mv" not in found:
                return self.fail(f"sample {sample} printed no vos_mv")
            vos.append(found["vos_mv"])
        vos = np.array(vos)
        worst = int(np.argmax(np.abs(vos)))
        sigma = self.number(sigma[0], "offset_sigma")
        if sigma is None:
            return None
        return {"sigma": sigma, "mean": vos.mean(), "worst": vos[worst], "worst_sample": worst + 1,
                "samples": vos}

    def cm_shift(self, corner):
        if self.simulated(corner) is None:
            return None
        values = self.values(corner)
        if values is None:
            return None
        shifts = {}
        nominal = []
        for row, place, value in values:
            match = re.fullmatch(rf"{corner} sample (\d+)", place)
            if row == "cm_shift" and match:
                shifts[int(match[1])] = self.number(value, f"cm_shift at {place}")
            elif row == "cm_shift_nominal" and place == corner:
                nominal.append(self.number(value, f"cm_shift_nominal at {corner}"))
        if sorted(shifts) != list(range(1, self.samples + 1)):
            return self.fail(f"{len(shifts)} cm_shift samples at {corner}, expected {self.samples}")
        if len(nominal) != 1:
            return self.fail(f"no cm_shift_nominal figure at {corner}")
        if None in shifts.values() or None in nominal:
            return None
        worst = max(shifts, key=shifts.get)
        return {"worst": shifts[worst], "worst_sample": worst,
                "mean": float(np.mean(list(shifts.values()))), "nominal": nominal[0]}


def limits(path):
    """Limits of the rows compared, from the locked limits file."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasError(f"{path}: {error}")
    found = {row["name"]: row.get("max") for row in rows}
    for name in ("offset_sigma", "cm_shift"):
        if found.get(name) is None:
            raise MeasError(f"{path}: no max for the row {name}")
    return found


def cell(value, text):
    return "failed" if value is None else text(value)


def results_table(circuits, corners, limit):
    """Markdown lines of the figures of both circuits side by side."""
    currents = [circuit.tail_current() for circuit in circuits]
    offsets = [circuit.offset() for circuit in circuits]
    shifts = {corner: [circuit.cm_shift(corner) for circuit in circuits] for corner in ["tt", *corners]}

    def line(label, limit_text, entries, text):
        return f"| {label} | {limit_text} | " + " | ".join(cell(entry, text) for entry in entries) + " |"

    lines = ["| figure | limit | " + " | ".join(circuit.label for circuit in circuits) + " |",
             "|---|---|" + "---|" * len(circuits)]
    lines.append(line("M2 current in hold, tt, no mismatch (uA)", "", currents,
                      lambda found: f"{found['m2_id_ua']:.2f}"))
    lines.append(line("M1 current in hold, tt, no mismatch (uA)", "", currents,
                      lambda found: f"{found['m1_id_ua']:.2f}"))
    lines.append(line("M2's VSD (vdd - x) in hold, tt, no mismatch (V)", "", currents,
                      lambda found: f"{found['m2_vsd_v']:.3f}"))
    lines.append(line("M1's VSD (vdd - y) in hold, tt, no mismatch (V)", "", currents,
                      lambda found: f"{found['m1_vsd_v']:.3f}"))
    lines.append(line("offset sigma, tt (mV)", f"at most {limit['offset_sigma']:g}", offsets,
                      lambda found: f"{found['sigma']:.3f}"))
    lines.append(line("offset mean, tt (mV)", "", offsets, lambda found: f"{found['mean']:+.3f}"))
    lines.append(line("offset worst sample, tt (mV)", "", offsets,
                      lambda found: f"{found['worst']:+.3f} (sample {found['worst_sample']})"))
    for corner, entries in shifts.items():
        lines.append(line(f"common-mode shift worst sample, {corner} (mV)",
                          f"at most {limit['cm_shift']:g}", entries,
                          lambda found: f"{found['worst']:.4f} (sample {found['worst_sample']})"))
        lines.append(line(f"common-mode shift mean, {corner} (mV)", "", entries,
                          lambda found: f"{found['mean']:.4f}"))
        lines.append(line(f"common-mode shift without mismatch, {corner} (mV)", "", entries,
                          lambda found: f"{found['nominal']:.4f}"))

    ratios = []
    if all(offsets):
        difference = np.abs(offsets[1]["samples"] - offsets[0]["samples"]).max()
        ratios.append(f"Sample by sample the two circuits' offsets differ by at most {difference:.3f} mV.")
        ratios.append(f"The plain tail's offset sigma is {offsets[1]['sigma'] / offsets[0]['sigma']:.2f} times"
                      " the low-voltage tail's.")
    for corner, entries in shifts.items():
        if all(entries) and entries[0]["worst"] > 0 and entries[0]["nominal"] > 0:
            ratios.append(f"At {corner} the plain tail's worst common-mode shift is"
                          f" {entries[1]['worst'] / entries[0]['worst']:.2f} times the low-voltage tail's,"
                          f" and without mismatch {entries[1]['nominal'] / entries[0]['nominal']:.2f} times.")

    settled = {corner: [circuit.settled(corner) for circuit in circuits] for corner in ["tt", *corners]}
    for corner, entries in settled.items():
        lines.append(line(f"common-mode shift without mismatch, inputs from 1.46 us, {corner} (mV)", "",
                          entries, lambda found: f"{found['dvod_mv']:.4f}"))
        lines.append(line(f"M2 current at VICM 0.75, 0.90 and 1.05 V, {corner} (uA)", "", entries,
                          lambda found: " / ".join(f"{found['m2_ua_' + suffix]:.2f}" for suffix in MODES.values())))
        lines.append(line(f"M2 current change over the VICM span, {corner} (%)", "", entries,
                          lambda found: f"{found['m2_span_pct']:.2f}"))
        lines.append(line(f"lowest vdd - x at a held sample, {corner} (V)", "", entries,
                          lambda found: f"{found['m2_vsd_min_v']:.3f}"))

    for corner in settled:
        if all(shifts[corner]) and all(settled[corner]):
            ratios.append(f"At {corner}, inputs 1 us later take the shift without mismatch from"
                          f" {shifts[corner][0]['nominal']:.4f} to {settled[corner][0]['dvod_mv']:.4f} mV"
                          f" with the low-voltage tail and from {shifts[corner][1]['nominal']:.4f} to"
                          f" {settled[corner][1]['dvod_mv']:.4f} mV with the plain tail.")

    if all(currents):
        reference, plain = currents[0]["m2_id_ua"], currents[1]["m2_id_ua"]
        difference = 100 * (plain - reference) / reference
        if abs(difference) > CURRENT_TOLERANCE_PCT:
            circuits[1].fail(f"M2 carries {plain:.2f} uA against {reference:.2f} uA in the "
                             f"low-voltage tail, {difference:+.1f} %, more than "
                             f"{CURRENT_TOLERANCE_PCT:g} % apart")
        check = (f"The plain tail's M2 current is {difference:+.1f} % from the low-voltage tail's, "
                 f"where the comparison allows {CURRENT_TOLERANCE_PCT:g} %.")
    else:
        check = "The M2 currents could not be compared, since a current run failed."
    return lines, " ".join([check, *ratios])


def runs_table(circuits, runs):
    lines = ["| circuit | run | command, in the copy's root | exit status | rows as signoff printed them |",
             "|---|---|---|---|---|"]
    for circuit in circuits:
        for run in ["patch", "make", "config", *runs]:
            path = circuit.work / "logs" / f"{circuit.name}.{run}.log"
            optional = run == "config" or (run == "patch" and circuit.name != "plain")
            if optional and not path.is_file():
                continue
            entry = circuit.log(run)
            if entry is None:
                lines.append(f"| {circuit.label} | {run} | not run, or its log is unreadable | | |")
                continue
            command = entry["command"].split(" && ", 1)[-1]
            rows = ", ".join(f"{row} {verdict.split(' on the ')[0]}" for row, verdict in entry["rows"])
            lines.append(f"| {circuit.label} | {run} | `{command}` | {entry['status']} | {rows} |")
    return lines


def source(work):
    path = Path(work) / "source.txt"
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("commit "):
        raise MeasError(f"{path}: no commit line")
    changed = [line[3:] for line in lines[1:] if line.strip()]
    return lines[0].split()[1], changed


def m1_size(work, circuit):
    """W and nf of M1 in the copy's tail schematic, as that copy was built."""
    path = Path(work) / circuit / "schematic" / "tamsa_lvtail.sch"
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    match = re.search(r"\{name=M1 [^}]*?\bW=([0-9.]+) nf=([0-9]+)", path.read_text())
    if match is None:
        raise MeasError(f"{path}: no M1 with W and nf")
    return match[1], match[2]


def document(work, circuits, corners, samples, limits_path):
    commit, changed = source(work)
    lv_w, lv_nf = m1_size(work, "lvtail")
    plain_w, plain_nf = m1_size(work, "plain")
    limit = limits(limits_path)
    for circuit in circuits:
        circuit.built()
    results, check = results_table(circuits, corners, limit)
    runs = runs_table(circuits, ["current", "tt", *corners, "settled"])
    state = (f"commit {commit} with these files changed or added in the work tree: "
             + ", ".join(f"`{name}`" for name in changed)) if changed else f"commit {commit}"
    failures = [text for circuit in circuits for text in circuit.failures]
    corner_text = " and ".join(["tt", *corners])

    body = [
        "# Low-voltage tail against a plain tail",
        "",
        "Generated by `make compare` (compare/compare.tcl, with meas/compare.py writing this file)."
        " Edit those, not this file.",
        "",
        "The OTA's tail source tamsa_lvtail is the low-voltage tail of You, Embabi, Duque-Carrillo"
        " and Sanchez-Sinencio (\"An Improved Tail Current Source for Low Voltage Applications\","
        " IEEE JSSC, vol. 32, no. 8, 1997, Sec. II). Its error amplifier holds M1's drain at x, so that M2 copies"
        " M1's fixed current while the input common mode moves x. The comparison circuit replaces"
        " it with a plain tail, given by compare/plain_tail.patch. There M2 keeps its size and"
        " drain, its gate sits on the diode-connected M1, and the error amplifier, Cc, Rc and the"
        " start-up device M10 are taken out. M1 then sits at its own VSG, below M2's VSD, so"
        f" it is widened from W={lv_w} ({lv_nf} fingers) to W={plain_w} ({plain_nf} fingers), which brings M2's current"
        " at tt in hold to the low-voltage tail's. The cell's ports are unchanged and no other block differs.",
        "",
        "## View",
        "",
        f"Both circuits are copies of the work tree at {state}. Each copy lies under {work} and is"
        " built there with `make netlist layout`, the plain tail's copy after"
        " `patch -p1 -i compare/plain_tail.patch`."
        " Each runs `signoff/compare.toml`, a copy of `signoff/tamsa.toml` without tamsa_lvtail's"
        " layout key and with the bench of compare/m2_current.sp added. tamsa_ota is therefore"
        " simulated as extracted from its layout (capacitance only), while tamsa_lvtail, like the"
        " samplers, CMFB and bias, comes from its schematic, which carries no wiring capacitance."
        " Every run's log names this view, and a run that names another counts as failed.",
        "",
        "## Results",
        "",
        f"Offset and common-mode shift come from {samples} fixed-seed mismatch samples at"
        f" {corner_text}, on each circuit. The offset sigma is signoff's offset_sigma figure, and"
        " the mean and worst sample come from the vos_mv that each sample's run printed. The"
        " common-mode shift is the cmshift bench's dvod_mv, from the cm_shift rows (samples) and"
        " the cm_shift_nominal row (no mismatch). The currents are the tail devices' drain"
        " currents at the held-sample instant of the last cycle (1.59 us) of a zero-input run"
        " without mismatch, from compare/m2_current.sp. Sample N of either circuit runs with the"
        " same fixed seed.",
        "",
        "In the cmshift bench the first held sample at VICM 0.90 V, the reference of the shift,"
        " comes 548 ns after the start of the supply ramp. The rows marked \"inputs from 1.46 us\""
        " come from compare/cmshift_settled.sp, the same bench with its inputs 1 us later and M2's"
        " current saved, run once without mismatch. Its M2 current at a common mode is the mean"
        " over the three held samples there, and its common-mode shift is measured as in the"
        " cmshift bench.",
        "",
        *results,
        "",
        check,
        "",
        "## Runs",
        "",
        f"The logs are under {work}/logs. A simulation run that exits non-zero counts as failed"
        " unless a row that it printed missed its limit.",
        "",
        *runs,
        "",
        "## Failures",
        "",
    ]
    if failures:
        body += ["These figures could not be measured or fall outside the comparison's bounds:", ""]
        body += [f"- {text}" for text in failures]
    else:
        body.append("None. Every run printed the figures above on the view named.")
    return "\n".join(body) + "\n", failures


def table(args):
    circuits = [Circuit(args.work, name, args.samples) for name in VARIANTS]
    text, failures = document(args.work, circuits, args.corners, args.samples, args.limits)
    Path(args.output).write_text(text)
    print(f"wrote {args.output}")
    if failures:
        raise MeasError("; ".join(failures))


def run():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    measure = commands.add_parser("current", help="tail currents at the last held-sample instant")
    measure.add_argument("--after", type=float, default=0.0)
    measure.add_argument("--file", default="current.txt")
    sweep = commands.add_parser("span", help="M2 current at each input common mode of the settled bench")
    sweep.add_argument("--after", type=float, default=0.0)
    sweep.add_argument("--file", default="held.txt")
    writer = commands.add_parser("table", help="doc/compare.md from the runs under build/compare")
    writer.add_argument("work")
    writer.add_argument("output")
    writer.add_argument("--samples", type=int, default=40)
    writer.add_argument("--corners", nargs="*", default=[], help="cm_shift's corners besides tt")
    writer.add_argument("--limits", default="signoff/tamsa.limits.toml")
    args = parser.parse_args()
    {"current": current, "span": span, "table": table}[args.command](args)


if __name__ == "__main__":
    main(run)
