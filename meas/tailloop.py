import os
import re

from record import MeasError, command_inputs, main, run_folder, run_ngspice

# the tail loop lies wholly inside tamsa_lvtail, so a copy of the cell moves all that z drives
# (the gates of M1 and M2 and the Rc-Cc branch) onto z_gate, and the deck injects between the two
CELL = "tamsa_lvtail"
NET = "z"


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def open_cell(netlist, cell=CELL, net=NET):
    """The subcircuit `cell` as `cell`_open with ports net and net_gate added."""
    lines = logical_lines(netlist)
    start = next((i for i, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}\s", line)), None)
    if start is None:
        raise MeasError(f"no .subckt {cell} in the netlist")
    end = next((i for i in range(start, len(lines)) if re.match(r"(?i)\.ends\b", lines[i])), None)
    if end is None:
        raise MeasError(f".subckt {cell} has no .ends")
    header = lines[start].split()
    body, moved, gates = [], 0, 0
    for line in lines[start + 1:end]:
        words = line.split()
        if len(words) > 5 and words[0][0] in "xXmM" and re.search(r"(?i)fet", words[5]):
            if words[2] == net:
                words[2] = f"{net}_gate"
                moved += 1
                gates += 1
        elif len(words) > 3 and words[0][0] in "xX" and re.search(r"(?i)__(res|cap)_", " ".join(words)):
            # the compensation branch goes with the gates, so that no loop stays closed
            model = next(i for i, word in enumerate(words) if re.search(r"(?i)__(res|cap)_", word))
            for i in range(1, model):
                if words[i] == net:
                    words[i] = f"{net}_gate"
                    moved += 1
        line = " ".join(words)
        body.append(line)
    if gates == 0:
        raise MeasError(f"no transistor gate on {net} in {cell}")
    if not any(net in line.split()[1:] for line in body):
        raise MeasError(f"nothing drives {net} in {cell}; the driving side is missing")
    ports = " ".join(header[2:] + [net, f"{net}_gate"])
    return "\n".join([f".subckt {cell}_open {ports}", *body, ".ends"]) + "\n", moved


def run():
    folder = run_folder()
    header_path, netlist_path = command_inputs()
    with open(netlist_path) as handle:
        netlist = handle.read()
    cell, moved = open_cell(netlist)
    root = os.getcwd()
    with open(os.path.join(root, "benches", "tailloop.sp")) as handle:
        deck = handle.read().splitlines()
    body = []
    for line in deck[1:]:
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        body.append(f".include {os.path.join(root, match[1])}" if match else line)
    vicm = os.environ.get("SIGNOFF_VICM")
    params = [f".param vicm={vicm}"] if vicm else []
    text = "\n".join([deck[0], f".include {header_path}", f".include {netlist_path}", cell, *[line for line in body if line.strip().lower() != ".end"], *params, ".end"])
    _, figures = run_ngspice(folder, "tailloop_run", text + "\n")
    for name in ("pm_deg", "pm_hold_deg", "pm_track_deg", "op_err_mv", "gain_hold_db"):
        if name not in figures:
            raise MeasError(f"ngspice printed no {name}")
        print(f"{name} = {figures[name]}")
    print(f"gates_moved = {moved}")


if __name__ == "__main__":
    main(run)
