"""Writes the generated tables of doc/datasheet.md from signoff runs.

python3 doc/datasheet.py NAME=CSV[,NAME=CSV...] "RUN" MODEL_DIR "MODEL_RUN" [DATASHEET]

NAME=CSV names the spec/values.csv of each configuration's run (tamsa, tamsa_ota, tamsa_lvtail)
and RUN says which run that was. MODEL_DIR holds `signoff run` or `signoff sim` output folders
with one spec/model/tt/command.log under it and at most one spec/model/CORNER/command.log for
each other corner, which give the model table a column each, and the dmloop runs at each corner
and VICM, which give the output common-mode table; MODEL_RUN says which run that was. Each row's
figure at a corner is the one nearest its limit there; min and max are over the corners, typ is
tt's.
"""
import re
import sys
from pathlib import Path

from corners import CORNERS, at_corner
from results import CONFIGS, NO_FIGURE, limit, read, rows_of

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# vocm's source in a bench deck; a full-scale output's swing per side about the hold common mode
# (1 Vpp differential); the plan asks 0.6 to 1.1 V per side
VOCM_SOURCE = re.compile(r"^vocm\s+\S+\s+0\s+(?:dc\s+)?([-+0-9.eE]+)\s*$", re.IGNORECASE)
SWING = 0.25
PLAN_LOW = 0.6

CONDITIONS = {
    "function_tt": "eight levels over +-0.45 V differential, VICM 0.9 V, tt",
    "function": "eight levels over +-0.45 V differential, VICM 0.75, 0.9 and 1.05 V",
    "offset_sigma": "zero input, 40 fixed-seed mismatch samples, tt",
    "cm_shift": "inputs -0.4, 0 and +0.4 V, VICM 0.75 to 1.05 V, worst of 40 samples, tt and ss_cold",
    "tail_rout": "tamsa_lvtail with tamsa_bias, vdd - x from 0.25 to 0.6 V, 1 Hz",
    "tail_flat": "vdd - x from 0.6 V down to 0.25 V",
    "settle": "1 Vpp differential step, 1 pF per side, 40 ns after hold start, VICM 0.75 and 1.05 V",
    "pm_ota": "hold configuration, VICM 0.75 and 1.05 V",
    "pm_cmfb": "hold and track, VICM 0.75 and 1.05 V",
    "pm_tail": "hold and track, VICM 0.75 and 1.05 V",
    "boot_start": "1 us supply ramp, clocks running, cycles after the ramp",
    "startup": "1 us supply ramp, held samples within 1 mV",
    "sfdr": "31/64 fs tone, 1 Vpp differential, 64 coherent samples",
    "power": "10 MS/s, bench clocks excluded, tt",
    "model": "function bench's levels at VICM 0.75, 0.9 and 1.05 V, tt",
    "noise": "track and hold .noise with kT/C, estimate",
    "offset_sigma_stretch": "zero input, 40 fixed-seed mismatch samples, tt",
}

# where a cell's configuration runs a row of the same name under other conditions
CELL_CONDITIONS = {
    ("tamsa_ota", "pm_ota"): "ota_ac, hold loop with the real CMFB, bias and tail, VICM 0.9 V",
}

MODEL_FIGURES = [
    ("tau_ns", "settling time constant", "ns"),
    ("slew_v_us", "slew rate, differential", "V/us"),
    ("gain_db", "OTA dc gain A", "dB"),
    ("loop_gain_db", "hold loop gain A beta", "dB"),
    ("beta", "feedback factor", ""),
    ("cs_pf", "Cs per side", "pF"),
    ("vos_mv", "OTA offset, no mismatch", "mV"),
    ("acm_mv_v", "common-mode-to-differential gain", "mV/V"),
    ("ktc_uvrms", "sampled kT/C, differential", "uVrms"),
    ("err_mv", "largest model-to-transistor difference", "mV"),
]


def number(value):
    return f"{value:.4g}"


def per_corner(row, entries):
    """The figure nearest the limit at each corner that the row runs at."""
    found = {}
    for corner in CORNERS:
        values = [value for value, _ in at_corner(entries, corner)]
        if not values:
            continue
        if "min" in row and "max" not in row:
            found[corner] = min(values)
        elif "max" in row and "min" not in row:
            found[corner] = max(values)
        else:
            found[corner] = max(values, key=abs)
    return found


def characteristics(values, run):
    lines = ["| characteristic | conditions | min | typ | max | unit | limit | view |",
             "|---|---|---|---|---|---|---|---|"]
    for config in CONFIGS:
        name = Path(config).stem
        view = {"tamsa": "extracted core", "tamsa_ota": "tamsa_ota extracted",
                "tamsa_lvtail": "tamsa_lvtail extracted"}[name]
        for row in rows_of(config):
            if not row["locked"]:
                continue
            found = per_corner(row, values.get((name, row["name"]), []))
            label = row.get("about", row["name"])
            if row.get("stretch"):
                label += " (stretch)"
            where = view if row["name"] != "model" else "model against the extracted core"
            if not found:
                lines.append(f"| {label} | {CELL_CONDITIONS.get((name, row['name']), CONDITIONS.get(row['name'], ''))} | | {NO_FIGURE} | | "
                             f"{row.get('unit', '')} | {limit(row)} | {where} |")
                continue
            typ = number(found["tt"]) if "tt" in found else ""
            spread = len(found) > 1
            low = number(min(found.values())) if spread else ""
            high = number(max(found.values())) if spread else ""
            lines.append(f"| {label} | {CELL_CONDITIONS.get((name, row['name']), CONDITIONS.get(row['name'], ''))} | {low} | {typ} | {high} | "
                         f"{row.get('unit', '')} | {limit(row)} | {where} |")
    return lines + ["", f"Figures from {run}. Min and max are over the corners that the row runs at, "
                        "each corner's figure being its worst over the row's common-mode ends and "
                        "mismatch samples; typ is tt's."]


def runs(folder, pattern):
    """Run files under the folder, leaving out the runs of planted faults that signoff run makes."""
    return sorted(path for path in Path(folder).glob(f"**/{pattern}")
                  if "faults" not in path.relative_to(folder).parts)


def model_figures(folder):
    """Model parameters at each corner that has one model run under the folder; tt must have one."""
    figures = {}
    for corner in CORNERS:
        logs = runs(folder, f"spec/model/{corner}/command.log")
        if len(logs) > 1:
            sys.exit(f"{folder}: {len(logs)} model runs at {corner}, expected one")
        if not logs:
            continue
        log = logs[0]
        figures[corner] = {name: float(value) for name, value in
                           (match.groups() for match in map(FIGURE.match, log.read_text().splitlines()) if match)}
        missing = [name for name, _, _ in MODEL_FIGURES if name not in figures[corner]]
        if missing:
            sys.exit(f"{log}: no {', '.join(missing)}")
    if "tt" not in figures:
        sys.exit(f"{folder}: no model run at tt")
    return figures


def model_table(figures, run):
    corners = [corner for corner in CORNERS if corner in figures]
    lines = ["| parameter | unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for name, label, unit in MODEL_FIGURES:
        lines.append(f"| {label} | {unit} | " + " | ".join(number(figures[c][name]) for c in corners) + " |")
    return lines + ["", f"Parameters from {run}."]


def replace(text, mark, lines):
    begin, end = f"<!-- {mark}: begin -->", f"<!-- {mark}: end -->"
    if begin not in text or end not in text:
        sys.exit(f"no {mark} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    body = ["<!-- generated by doc/datasheet.py; edit that script, not these lines -->", ""] + lines
    return head + begin + "\n" + "\n".join(body) + "\n" + end + tail


def output_common_mode(folder, run):
    """Hold common mode at each corner and VICM from the dmloop runs under the folder."""
    found, vocms = {}, set()
    for log in runs(folder, "spec/dmloop/*/run.log"):
        vocms |= {float(match.group(1)) for match in
                  map(VOCM_SOURCE.match, (log.parent / "run.sp").read_text().splitlines()) if match}
        corner, sep, vicm = log.parent.name.partition("_vicm_")
        if corner not in CORNERS or not sep:
            sys.exit(f"{log}: no corner and VICM in the folder's name")
        values = [float(match.group(2)) for match in map(FIGURE.match, log.read_text().splitlines())
                  if match and match.group(1) == "op_hold_ocm"]
        if len(values) != 1:
            sys.exit(f"{log}: {len(values)} op_hold_ocm lines, expected one")
        found[(corner, vicm)] = values[0]
    vicms = sorted({vicm for _, vicm in found}, key=float)
    missing = [f"{c} VICM {v}" for c in CORNERS for v in vicms if (c, v) not in found]
    if not found or missing:
        sys.exit(f"{folder}: no dmloop run at {', '.join(missing) or 'any corner'}")
    if len(vocms) != 1:
        sys.exit(f"{folder}: the dmloop decks set vocm to {sorted(vocms)}, expected one level")
    vocm = vocms.pop()
    lines = [f"The output common mode in hold sits under vocm ({vocm:g} V). The figures are the hold "
             "operating points that the dmloop bench prints (op_hold_ocm: .op of the hold "
             "configuration started from the node voltages 40 ns into the sixteenth hold, which "
             f"the op_dmloop row holds within 5 mV of the transient), from {run}:", "",
             "| corner | " + " | ".join(f"VICM {v} V" for v in vicms) + " | unit |",
             "|---|" + "---|" * len(vicms) + "---|"]
    for corner in CORNERS:
        lines.append(f"| {corner} | " + " | ".join(f"{found[(corner, v)]:.3f}" for v in vicms) + " | V |")
    lowest = min(found, key=found.get)
    typical = min(found[(c, v)] for c, v in found if c == "tt")
    under = sorted(1e3 * (vocm - value) for value in found.values())
    low, low_tt = found[lowest] - SWING, typical - SWING
    relation = "under" if low < PLAN_LOW else "within"
    lines += ["", f"That is {under[0]:.0f} to {under[-1]:.0f} mV under vocm. With a full-scale output "
              f"of {SWING:g} V per side about that level, the low side reaches {low:.3f} V at "
              f"{lowest[0]} (VICM {lowest[1]} V) and {low_tt:.3f} V at tt, {relation} the "
              f"{PLAN_LOW:g} V of the plan's swing per side."]
    return lines


def main():
    if len(sys.argv) < 5:
        sys.exit(__doc__)
    values, run, model_dir, model_run = read(sys.argv[1]), sys.argv[2], sys.argv[3], sys.argv[4]
    path = Path(sys.argv[5] if len(sys.argv) > 5 else "doc/datasheet.md")
    text = path.read_text()
    text = replace(text, "characteristics", characteristics(values, run))
    text = replace(text, "model", model_table(model_figures(model_dir), model_run))
    text = replace(text, "output common mode", output_common_mode(model_dir, model_run))
    path.write_text(text)


if __name__ == "__main__":
    main()
