import argparse
import glob
import os

import numpy as np

from record import MeasError, emit, main, read_table, run_folder

KIT_PREFIX = "sky130_fd_pr__"

# A channel counts as inverted while VGS or VGD is beyond 0.5 V in the conducting direction, near
# the lowest tt constant-current threshold of the nfets in the cells (0.48 to 0.68 V at zero body
# bias) and below that of pfet_01v8 (0.73 to 0.94 V). Body effect is left out.
THRESHOLD_V = 0.5
FAMILY = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt")

REPORTED = 5


class Device:
    def __init__(self, name, model, drain, gate, source, bulk):
        self.name = name
        self.model = model
        self.polarity = model[0]
        self.nets = {"d": drain, "g": gate, "s": source, "b": bulk}


def cards(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such file")
    joined = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.split(";")[0].rstrip()
            stripped = line.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+"):
                if not joined:
                    raise MeasError(f"{path}:{number}: continuation without a line")
                joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
            else:
                joined.append((number, stripped))
    return joined


def positional(text):
    """Fields before the first parameter assignment."""
    fields = []
    for field in text.split():
        if "=" in field:
            break
        fields.append(field)
    return fields


def read_subcircuits(paths, definitions):
    for path in paths:
        current = None
        for number, text in cards(path):
            fields = positional(text)
            keyword = fields[0].lower() if fields else ""
            if keyword == ".subckt":
                if current is not None:
                    raise MeasError(f"{path}:{number}: .subckt inside {current}")
                if len(fields) < 3:
                    raise MeasError(f"{path}:{number}: .subckt without ports")
                current = fields[1].lower()
                definitions[current] = {"ports": [port.lower() for port in fields[2:]],
                                        "instances": [], "source": path}
            elif keyword == ".ends":
                if current is None:
                    raise MeasError(f"{path}:{number}: .ends outside a subcircuit")
                current = None
            elif current is not None and keyword[:1] in ("x", "m"):
                definitions[current]["instances"].append((f"{path}:{number}", fields))
        if current is not None:
            raise MeasError(f"{path}: subcircuit {current} has no .ends")
    return definitions


def top_instances(path, definitions):
    """X lines of the deck outside any subcircuit that name a known subcircuit."""
    instances = []
    inside = False
    for number, text in cards(path):
        fields = positional(text)
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif not inside and keyword.startswith("x") and fields[-1].lower() in definitions:
            instances.append((f"{path}:{number}", fields))
    if not instances:
        raise MeasError(f"{path}: no instance of the netlists' subcircuits")
    return instances


def mos_model(model):
    model = model.lower()
    if not model.startswith(KIT_PREFIX):
        return None
    name = model[len(KIT_PREFIX):]
    if name[:5] not in ("nfet_", "pfet_"):
        return None
    if name not in FAMILY:
        raise MeasError(f"{model} is not a device of the 1.8 V family")
    return name


def flatten(definitions, instances, prefix="", connect=None, devices=None, depth=0):
    """Every MOS under the instances, its terminals named as the simulator names the nodes."""
    devices = [] if devices is None else devices
    connect = {} if connect is None else connect
    if depth > 20:
        raise MeasError("subcircuits nest deeper than 20 levels")

    def node(net):
        net = net.lower()
        if net == "0":
            return "0"
        return connect.get(net, prefix + net)

    for where, fields in instances:
        name = fields[0]
        if name[0] in "mM":
            if len(fields) < 6:
                raise MeasError(f"{where}: MOS {name} needs four terminals and a model")
            model = mos_model(fields[5])
            if model is None:
                raise MeasError(f"{where}: {name} uses {fields[5]}, not a kit MOS")
            devices.append(Device(prefix + name, model, *(node(net) for net in fields[1:5])))
            continue
        cell = fields[-1].lower()
        nets = fields[1:-1]
        if cell in definitions:
            ports = definitions[cell]["ports"]
            if len(nets) != len(ports):
                raise MeasError(f"{where}: {name} has {len(nets)} nets, {cell} has {len(ports)} ports")
            inner = {port: node(net) for port, net in zip(ports, nets)}
            flatten(definitions, definitions[cell]["instances"], f"{prefix}{name.lower()}.", inner,
                    devices, depth + 1)
            continue
        model = mos_model(cell)
        if model is not None:
            if len(nets) != 4:
                raise MeasError(f"{where}: MOS {name} has {len(nets)} terminals, expected 4")
            devices.append(Device(prefix + name, model, *(node(net) for net in nets)))
        elif not cell.startswith(KIT_PREFIX):
            raise MeasError(f"{where}: {name} instantiates {cell}, which no netlist defines")
    return devices


def circuit(netlists, top, deck):
    paths = sorted(glob.glob(netlists))
    if not paths:
        raise MeasError(f"no netlist matches {netlists}")
    definitions = read_subcircuits(paths + [top], {})
    devices = flatten(definitions, top_instances(deck, definitions))
    if not devices:
        raise MeasError("the netlists hold no MOS")
    return devices


def nets(devices):
    return sorted({net for device in devices for net in device.nets.values() if net != "0"})


def peak(values):
    index = int(np.argmax(np.abs(values)))
    return abs(values[index]), values[index], index


def device_stress(device, volts):
    """Largest terminal-pair voltage of one device and largest junction reverse bias."""
    d, g, s, b = (volts(device.nets[terminal]) for terminal in "dgsb")
    if device.polarity == "n":
        inverted = (g - s > THRESHOLD_V) | (g - d > THRESHOLD_V)
        junctions = {"vdb": d - b, "vsb": s - b}
    else:
        inverted = (g - s < -THRESHOLD_V) | (g - d < -THRESHOLD_V)
        junctions = {"vbd": b - d, "vbs": b - s, "vwell": b - volts("0")}
    pairs = {"vgs": g - s, "vgd": g - d, "vds": d - s,
             "vgb": np.where(inverted, 0.0, g - b)}
    stress = max((peak(values) + (pair,) for pair, values in pairs.items()), key=lambda item: item[0])
    reverse = max(((np.max(values), int(np.argmax(values)), pair) for pair, values in junctions.items()),
                  key=lambda item: item[0])
    return stress, reverse


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="stress.txt")
    parser.add_argument("--netlists", default="build/netlist/*.spice")
    parser.add_argument("--top", default="spice/tamsa.sp")
    parser.add_argument("--deck", default="benches/stress.sp")
    parser.add_argument("--end", type=float, help="the record must reach this time")
    parser.add_argument("--nets", action="store_true", help="list the nodes that the record needs")
    args = parser.parse_args()

    devices = circuit(args.netlists, args.top, args.deck)
    if args.nets:
        for net in nets(devices):
            print(net)
        return

    if args.end is None:
        raise MeasError("--end is not given")
    path = os.path.join(run_folder(), args.file)
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
    if not header:
        raise MeasError(f"{path}: empty file")
    columns = {name.lower(): name for name in header}
    missing = [net for net in nets(devices) if net not in columns]
    if missing:
        raise MeasError(f"{path}: the record lacks {len(missing)} nodes, first {missing[0]}")
    table = read_table(path, [header[0]] + [columns[net] for net in nets(devices)])
    time = table[header[0]]
    if time[0] > 0.0 or time[-1] < args.end * (1 - 1e-6):
        raise MeasError(f"{path}: the record covers {time[0]:.4g} to {time[-1]:.4g} s, "
                        f"not 0 to {args.end:.4g} s")

    def volts(net):
        return np.zeros_like(time) if net == "0" else table[columns[net]]

    results = [(device,) + device_stress(device, volts) for device in devices]
    results.sort(key=lambda item: item[1][0], reverse=True)
    for device, (magnitude, signed, index, pair), _ in results[:REPORTED]:
        print(f"stress {device.name} {pair} {signed:+.4f} V at {1e9 * time[index]:.2f} ns")
    junction = max(results, key=lambda item: item[2][0])
    value, index, pair = junction[2]
    print(f"junction {junction[0].name} {pair} {value:+.4f} V at {1e9 * time[index]:.2f} ns")
    print(f"judged {len(devices)} MOS devices over {1e9 * time[-1]:.0f} ns")
    emit("vmax_v", results[0][1][0])
    emit("vjunction_v", value)


if __name__ == "__main__":
    main(run)
