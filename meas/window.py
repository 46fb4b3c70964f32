import os
import re

from record import MeasError, command_inputs, emit, main, run_folder, run_ngspice, supply
from tailloop import logical_lines

# device names inside a cell change when it is extracted, so each transistor of the schematic is
# copied into the bench, driven at its terminals' voltages, and the copy is probed
CELLS = ("tamsa_ota", "tamsa_lvtail", "tamsa_bias")
TOP = "spice/tamsa.sp"

# devices that are not meant to be saturated, with the reason
EXEMPT = {
    "xbias.xm19": "start-up device, off in operation",
    "xbias.xm6": "triode device under the vbnc diode, sets the N cascodes' drain-source room",
    "xbias.xm14": "triode device over the vbpc diode, sets the P cascodes' drain-source room",
}
PAIR = ("xota.xmin_p", "xota.xmin_n")
SAFETY = 0.05
TAIL_COMPLIANCE = 0.25 + 0.1
TOP_FLOOR = -0.1
PROBE = re.compile(r"^sat\s+(\S+)\s+vds\s*=\s*(\S+)\s+vdsat\s*=\s*(\S+)\s+id\s*=\s*(\S+)\s*$")

# the OTA's branches on each side, and the tail device that feeds the pair
BRANCHES = {
    "pair": "xota.xmin_{side}",
    "sink": "xota.xmsink_{side}",
    "cm": "xota.xmcm_{side}",
    "casn": "xota.xmcasn_{side}",
    "casp": "xota.xmcasp_{side}",
}
SIDES = ("p", "n")
TAIL_DEVICE = "xtail.xm2"


def subcircuit(netlist, cell):
    """Ports and body lines of the subcircuit `cell`."""
    lines = logical_lines(netlist)
    start = next((i for i, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}\s", line)), None)
    if start is None:
        raise MeasError(f"no .subckt {cell}")
    end = next((i for i in range(start, len(lines)) if re.match(r"(?i)\.ends\b", lines[i])), None)
    if end is None:
        raise MeasError(f".subckt {cell} has no .ends")
    ports = [word.lower() for word in lines[start].split()[2:]]
    return ports, lines[start + 1:end]


def transistors(netlist, cell):
    """(name, terminals, model, parameters) of every MOS in the subcircuit `cell`."""
    _, body = subcircuit(netlist, cell)
    devices = []
    for line in body:
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and re.search(r"(?i)__[np]fet_", words[5]):
            devices.append((words[0].lower(), [word.lower() for word in words[1:5]], words[5].lower(),
                            " ".join(words[6:])))
    return devices


def instances(top):
    """Instance name of each cell in the top cell, with its port-to-net map."""
    _, body = subcircuit(top, "tamsa")
    found = {}
    for line in body:
        words = [word.lower() for word in line.split()]
        if words and words[0].startswith("x"):
            found.setdefault(words[-1], []).append((words[0], words[1:-1]))
    return found


def bench_node(net, instance, cell_ports, connections, top_ports):
    """Node name in the bench of `net` inside `instance` of a cell placed in xdut."""
    if net in cell_ports:
        outer = connections[cell_ports.index(net)]
        if outer in top_ports:
            # the bench ties tamsa's ports to nets of the same name, and vss to ground
            return "0" if outer == "vss" else outer
        return f"xdut.{outer}"
    return f"xdut.{instance}.{net}"


def copies(devices):
    """Bench lines that copy each device at its terminals' voltages, and the probe lines."""
    netlist, control = [], []
    for index, (path, nodes, model, parameters) in enumerate(devices):
        copy = []
        for terminal, node in zip("dgsb", nodes):
            netlist.append(f"ecopy{index}{terminal} copy{index}{terminal} 0 {node} 0 1")
            copy.append(f"copy{index}{terminal}")
        netlist.append(f"xcopy{index} {' '.join(copy)} {model} {parameters}")
        name = f"@m.xcopy{index}.m{model}"
        control.append(f"let vds_probe = abs({name}[vds])")
        control.append(f"let vdsat_probe = abs({name}[vdsat])")
        control.append(f"let id_probe = abs({name}[id])")
        control.append(f'echo "sat {path} vds = $&vds_probe vdsat = $&vdsat_probe id = $&id_probe"')
    return netlist, control


def read_probes(log):
    """VDS - VDSsat and drain current of every probed copy, by device path."""
    margins, currents = {}, {}
    for line in log.splitlines():
        if not line.startswith("sat "):
            continue
        match = PROBE.match(line.strip())
        if not match:
            raise MeasError(f"unreadable probe line: {line.strip()}")
        path, vds, vdsat, current = match.groups()
        try:
            margins[path] = float(vds) - float(vdsat)
            currents[path] = float(current)
        except ValueError:
            raise MeasError(f"unreadable probe of {path}: {vds} {vdsat} {current}") from None
    return margins, currents


def branch_currents(currents):
    """Each branch's current on each side, and the tail current, in A."""
    wanted = [pattern.format(side=side) for pattern in BRANCHES.values() for side in SIDES]
    missing = [path for path in wanted + [TAIL_DEVICE] if path not in currents]
    if missing:
        raise MeasError(f"no current for {', '.join(missing)}")
    tail = currents[TAIL_DEVICE]
    if not tail > 0.0:
        raise MeasError(f"tail current {tail} A")
    branches = {(branch, side): currents[pattern.format(side=side)]
                for branch, pattern in BRANCHES.items() for side in SIDES}
    return branches, tail


def fold_ratios(branches, tail):
    """Each side's fixed sink over the tail current, and fixed plus CMFB sinks over it, the worse
    side of each."""
    fixed = min(branches["sink", side] / tail for side in SIDES)
    total = min((branches["sink", side] + branches["cm", side]) / tail for side in SIDES)
    return fixed, total


def running_low(figures, vdd):
    """The lowest vdd - x over the full-scale cycles, which must lie inside the supply."""
    if "vdd_x_min_v" not in figures:
        raise MeasError("ngspice printed no vdd_x_min_v")
    try:
        value = float(figures["vdd_x_min_v"])
    except ValueError:
        raise MeasError(f"vdd_x_min_v is not a number: {figures['vdd_x_min_v']}") from None
    if not 0.0 < value < vdd:
        raise MeasError(f"x outside the supply over the cycles: lowest vdd - x = {value}")
    return value


def run():
    folder = run_folder()
    vdd = supply()
    header, simulated = command_inputs()
    root = os.getcwd()
    with open(simulated) as handle:
        simulated_text = handle.read()
    with open(os.path.join(root, TOP)) as handle:
        top_text = handle.read()
    top_ports, _ = subcircuit(top_text, "tamsa")
    placed = instances(top_text)

    devices = []
    for cell in CELLS:
        path = os.path.join(root, "build", "netlist", f"{cell}.spice")
        if not os.path.isfile(path):
            raise MeasError(f"{path}: no such file (make netlist)")
        with open(path) as handle:
            schematic = handle.read()
        cell_ports, _ = subcircuit(schematic, cell)
        _, simulated_body = subcircuit(simulated_text, cell)
        simulated_nets = {word.lower() for line in simulated_body for word in line.split()[1:]}
        found = transistors(schematic, cell)
        if not found:
            raise MeasError(f"no transistor in {cell}")
        if len(placed.get(cell, [])) != 1:
            raise MeasError(f"{TOP}: {cell} must be placed once")
        instance, connections = placed[cell][0]
        for name, nets, model, parameters in found:
            for net in nets:
                if net not in cell_ports and net not in simulated_nets:
                    raise MeasError(f"net {net} of {cell} is not in the simulated netlist")
            nodes = [bench_node(net, instance, cell_ports, connections, top_ports) for net in nets]
            devices.append((f"{instance}.{name}", nodes, model, parameters))

    extra, control = copies(devices)
    with open(os.path.join(root, "benches", "window.sp")) as handle:
        deck = handle.read().splitlines()
    body = []
    for line in deck[1:]:
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if match:
            body.append(f".include {os.path.join(root, match[1])}")
        elif line.strip() == ".control":
            body += extra + [line]
        elif line.strip() == "* probes":
            body += control
        elif line.strip().lower() != ".end":
            body.append(line)
    vicm = os.environ.get("SIGNOFF_VICM")
    params = [f".param vicm={vicm}"] if vicm else []
    text = "\n".join([deck[0], f".include {header}", f".include {simulated}", *body, *params, ".end"])
    log, figures = run_ngspice(folder, "window_run", text + "\n")
    margins, currents = read_probes(log)
    missing = [path for path, _, _, _ in devices if path not in margins]
    if missing:
        raise MeasError(f"no operating point for {', '.join(missing[:4])}")
    for name in ("top_min_v", "vdd_x_v"):
        if name not in figures:
            raise MeasError(f"ngspice printed no {name}")

    # a diode-connected device is saturated by construction; in weak inversion its model VDSsat
    # can exceed its VDS, which says nothing about its operation
    exempt = dict(EXEMPT)
    exempt.update({path: "diode-connected" for path, nodes, _, _ in devices if nodes[0] == nodes[1]})
    saturated = {path: margin for path, margin in margins.items() if path not in exempt}
    worst = min(saturated, key=saturated.get)
    for path in sorted(margins, key=margins.get):
        print(f"window.py: {path} VDS - VDSsat {margins[path]:+.3f} V"
              + (f" (exempt: {exempt[path]})" if path in exempt else ""))
    print(f"window.py: smallest margin at {worst}")
    vdd_x = float(figures["vdd_x_v"])
    if not 0.0 < vdd_x < vdd:
        raise MeasError(f"x outside the supply: vdd - x = {vdd_x}")
    vdd_x_min = running_low(figures, vdd)
    branches, tail = branch_currents(currents)
    fixed, total = fold_ratios(branches, tail)
    emit("sat_margin_v", saturated[worst])
    emit("pair_margin_v", min(margins[path] for path in PAIR) - SAFETY)
    emit("tail_margin_v", vdd_x - TAIL_COMPLIANCE)
    emit("m9_margin_v", margins["xtail.xm9"] - SAFETY)
    emit("m8_margin_v", margins["xtail.xm8"] - SAFETY)
    emit("top_margin_v", float(figures["top_min_v"]) - TOP_FLOOR)
    emit("vdd_x_v", vdd_x)
    emit("vdd_x_min_v", vdd_x_min)

    # folding currents at the held sample
    for (branch, side), current in branches.items():
        emit(f"i_{branch}_{side}_ua", 1e6 * current)
    emit("i_tail_ua", 1e6 * tail)
    emit("fold_fixed_ratio", fixed)
    emit("fold_total_ratio", total)


if __name__ == "__main__":
    main(run)
