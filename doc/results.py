"""Writes the results tables of README.md from signoff runs' spec/values.csv.

python3 doc/results.py NAME=CSV[,NAME=CSV...] "RUN" [--schematic NAME=CSV[,NAME=CSV...] "RUN"] [README]

The first list is the extracted run (the CI run: tamsa_ota and tamsa_lvtail drawn) and RUN says
which run that was; --schematic adds a column for a run with every block from its schematic. NAME
is the configuration (tamsa, tamsa_ota, tamsa_lvtail) whose run wrote that values.csv. The model
column comes from the extracted run, whose model bench takes its parameters from the extracted
core. Each row of each configuration gets its worst figure (the one nearest its limit) and where it
came from; a row of a cell's configuration is named after that configuration, since tamsa_ota's
pm_ota is another bench's figure than tamsa's. The tables, and a sentence naming each run, go
between the markers '<!-- results: begin -->' and '<!-- results: end -->'.
"""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
CONFIGS = ["signoff/tamsa.toml", "signoff/tamsa_ota.toml", "signoff/tamsa_lvtail.toml"]
# what a table says for a row that the run gave no figure
NO_FIGURE = "no figure in this run"

# rows whose figure the model gives too, and the model bench's row that carries it
MODEL_ROWS = {
    "function": ("model_function", "model_function, three common modes"),
    "function_tt": ("model_function", "model_function, three common modes"),
    "settle": ("model_settle", "model_settle"),
    "cm_shift_nominal": ("model_cm", "model_cm, cmshift stimulus"),
    "noise": ("model_ktc", "model_ktc, sampled kT/C only"),
}


def rows_of(config):
    """Rows of a configuration and of the files it includes, in order, with their source."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        rows += [dict(row, locked=True) for row in tomllib.loads(Path(path).read_text()).get("spec", [])]
    rows += [dict(row, locked=False) for row in data.get("spec", [])]
    return rows


def read(items):
    """Values by configuration and row from NAME=CSV items."""
    values = {}
    for item in items.split(","):
        name, sep, path = item.partition("=")
        if not sep or f"signoff/{name}.toml" not in CONFIGS:
            sys.exit(f"{item}: expected NAME=CSV with NAME one of the configurations")
        with open(path, newline="") as handle:
            for entry in csv.DictReader(handle):
                try:
                    value = float(entry["value"])
                except ValueError:
                    sys.exit(f"{path}: {entry['row']} at {entry['where']} has no number: "
                             f"{entry['value']!r}")
                values.setdefault((name, entry["row"]), []).append((value, entry["where"]))
    return values


def worst(row, entries):
    if not entries:
        return NO_FIGURE
    if "min" in row and "max" not in row:
        value, where = min(entries)
    elif "max" in row and "min" not in row:
        value, where = max(entries)
    else:
        value, where = max(entries, key=lambda e: abs(e[0]))
    return f"{value:.4g}, {where}"


def limit(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g} {unit}")
    text = " and ".join(parts).strip()
    if row.get("statistic"):
        text += f" ({row['statistic']} of {row.get('samples', '')} samples)"
    return text


def model_figure(config, row, extracted):
    """The model's counterpart of a row, from the model bench's own rows in the extracted run."""
    if config != "tamsa":
        return "-"
    if row["figure"].startswith("model."):
        return worst(row, extracted.get((config, row["name"]), []))
    counterpart = MODEL_ROWS.get(row["name"])
    if counterpart is None:
        return "-"
    name, note = counterpart
    entries = extracted.get((config, name), [])
    text = worst(row, entries)
    return f"{text} ({note})" if entries else text


def table(rows, schematic, extracted):
    """One line a row; the schematic column only where a schematic run is given."""
    views = ([("schematic", schematic)] if schematic is not None else []) + [("extracted core", extracted)]
    lines = ["| row | limit | " + " | ".join(view for view, _ in views) + " | model |",
             "|---|---|" + "---|" * len(views) + "---|"]
    for config, row in rows:
        key = (config, row["name"])
        name = row["name"] if config == "tamsa" else f"{config}: {row['name']}"
        name += " (stretch)" if row.get("stretch") else ""
        transistors = not row["figure"].startswith("model.")
        figures = [worst(row, values.get(key, [])) if transistors else "-" for _, values in views]
        lines.append(f"| {name} | {limit(row)} | " + " | ".join(figures)
                     + f" | {model_figure(config, row, extracted)} |")
    return lines


def arguments(argv, description="Writes the results tables of README.md.", output="README.md"):
    """The extracted run, which run it was, the file to write and an optional schematic run."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("extracted", help="NAME=CSV[,NAME=CSV...] of the extracted run")
    parser.add_argument("run", help="which run the extracted figures come from")
    parser.add_argument("output", nargs="?", default=output)
    parser.add_argument("--schematic", nargs=2, metavar=("LIST", "RUN"),
                        help="NAME=CSV[,NAME=CSV...] of a schematic run, and which run that was")
    return parser.parse_args(argv)


def main():
    args = arguments(sys.argv[1:])
    extracted = read(args.extracted)
    schematic = read(args.schematic[0]) if args.schematic else None
    readme = Path(args.output)
    locked, own = [], []
    for config in CONFIGS:
        name = Path(config).stem
        for row in rows_of(config):
            (locked if row["locked"] else own).append((name, row))
    runs = f"Extracted core and model: {args.run}."
    if args.schematic:
        runs += f" Schematic: {args.schematic[1]}."
    body = ["<!-- generated by doc/results.py; edit that script, not these lines -->", "",
            runs, "", "Rows of the specification (the locked limits files):", ""]
    body += table(locked, schematic, extracted)
    body += ["", "The project's own rows:", ""]
    body += table(own, schematic, extracted)
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"{readme} has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + "\n".join(body) + "\n" + END + tail)


if __name__ == "__main__":
    main()
