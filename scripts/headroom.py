"""Headroom: Vds - Vdsat of every current source and cascode, from a settled transient."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench import run_script, simulate  # noqa: E402
from measure import MeasureError, emit, read_table  # noqa: E402

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SCHEMATIC = "build/netlist/mcore.spice"
DRAWN = "mcore"
SETTLE_S = 300e-6

# Devices that leave saturation on purpose: the trim cell's switches and decoder, and the
# comparator's bias copy, which has no load while the channel receives. In calfe only the DAC's
# reference (MNB, MNF, MPB) conducts as a source at the receiving code 0; its switches and gates
# are switches, and its unit sources are off (the calfe bench prints their compliance). Every
# other MOS of the filter is a source, a mirror, a cascode or a pair and must keep its margin.
TRIODE_CELLS = ("trim",)
IDLE_DEVICES = ("bias MP6", "bias MPC5")
SOURCES_ONLY = {"calfe": ("MNB", "MNF", "MPB")}


def parse_value(text):
    """A SPICE number with an optional scale suffix, such as 10u."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def read_subckts(paths):
    """Subcircuits of SPICE files: name -> (ports, instance lines as token lists)."""
    subckts = {}
    current = None
    for path in paths:
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")
        lines = []
        with open(path) as handle:
            for raw in handle:
                line = raw.strip().lower()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                elif line and not line.startswith("*"):
                    lines.append(line)
        for line in lines:
            tokens = line.split()
            if tokens[0] == ".subckt":
                ports = [token for token in tokens[2:] if "=" not in token]
                current = subckts[tokens[1]] = (ports, [])
            elif tokens[0] == ".ends":
                current = None
            elif current is not None and tokens[0].startswith("x"):
                current[1].append(tokens)
    return subckts


def devices(subckts, instance, path, nets, cells):
    """MOS devices below one instance: (path, model, {terminal: net}, cells on the way)."""
    words = [token for token in instance if "=" not in token]
    name, connections, model = words[0], words[1:-1], words[-1]
    here = f"{path}.{name}" if path else name

    def outer(net):
        return nets.get(net, f"{path}.{net}" if path else net)

    if model in MOS_MODELS:
        terminals = dict(zip("dgsb", (outer(net) for net in connections)))
        return [(here, model, terminals, cells)]
    if model not in subckts:
        return []
    ports, body = subckts[model]
    inner = {port: outer(net) for port, net in zip(ports, connections)}
    found = []
    for line in body:
        found += devices(subckts, line, here, inner, cells + (model,))
    return found


def op_name(device):
    path, model = device[0], device[1]
    return f"@n.{path}.n{model}"


def deck(header, netlist, top, vdd, iref, found):
    saves = [f"{op_name(device)}[{quantity}]" for device in found for quantity in ("vds", "vdss")]
    lines = [
        "RUDBIQ headroom of the current sources and cascodes",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        "",
        f"Vdd vdd 0 pwl(0 0 10u {vdd})",
        f"Iref vdd iref pwl(0 0 10u {iref})",
        f"Vtrim2 trim2 0 pwl(0 0 10u {vdd})",
        "Vtrim1 trim1 0 0",
        "Vtrim0 trim0 0 0",
        f"Vsrc src 0 pwl(0 0 10u {vdd / 3})",
        "Rsrc src in 1k",
        "xdut in out vcm iref trim0 trim1 trim2 vdd 0 rudbiq",
        "Cload out 0 5p",
        "Rload out 0 100k",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    # long save lines are split, because ngspice reads a control line of limited length
    for start in range(0, len(saves), 8):
        lines.append("save " + " ".join(saves[start:start + 8]))
    lines += [
        f"tran 0.5u {SETTLE_S * 1e6:g}u {SETTLE_S * 1e6 - 2:g}u",
        "wrdata headroom.txt all",
        ".endc",
        ".end",
    ]
    return lines


def judged(device):
    """Whether a device is a source, mirror, cascode or pair that must keep its margin."""
    name = label(device)
    if set(device[3]) & set(TRIODE_CELLS) or name in IDLE_DEVICES:
        return False
    cell, name = name.split(" ", 1)
    return cell not in SOURCES_ONLY or name in SOURCES_ONLY[cell]


def label(device):
    """Cell and device name as the sheet has it, such as cdta1 MB13."""
    path, cells = device[0], device[3]
    return f"{cells[-1]} {path.rsplit('.', 1)[-1].upper()[1:]}"


def schematic_netlist(netlist, schematic, drawn, path):
    """The sign-off netlist with the drawn cell's extracted subcircuit swapped for its schematic.
    The extraction adds capacitance only, so the operating point is the same, and the devices
    keep the names of the sheet."""
    with open(netlist) as handle:
        lines = handle.read().split("\n")
    kept = []
    inside = False
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", drawn]:
            inside = True
        if not inside:
            kept.append(line)
        if inside and words[:1] == [".ends"]:
            inside = False
    if not os.path.isfile(schematic):
        raise MeasureError(f"{schematic}: no such file")
    with open(path, "w") as handle:
        handle.write("\n".join(kept) + f"\n.include {os.path.abspath(schematic)}\n")
    return path


def margins(table, found):
    """Vds - Vdsat in mV at the last point, for every device."""
    result = {}
    for device in found:
        name = op_name(device)
        vds = table[f"{name}[vds]"][-1]
        vdss = table[f"{name}[vdss]"][-1]
        result[label(device)] = (abs(vds) - abs(vdss)) * 1e3
    return result


def worst(result):
    """The smallest margin and its device."""
    if not result:
        raise MeasureError("no device to judge")
    name = min(result, key=result.get)
    return name, result[name]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    iref = parse_value(os.environ.get("SIGNOFF_IREF", "10u"))
    top = os.path.abspath("netlist/rudbiq.spice")
    netlist = schematic_netlist(os.environ["SIGNOFF_NETLIST"], SCHEMATIC, DRAWN,
                                os.path.join(folder, "cells_schematic.spice"))

    instance = "xdut in out vcm iref trim0 trim1 trim2 vdd 0 rudbiq".split()
    found = [device for device in devices(read_subckts([netlist, SCHEMATIC, top]), instance, "", {}, ())
             if judged(device)]
    simulate(folder, "headroom", deck(os.environ["SIGNOFF_HEADER"], netlist, top, vdd, iref, found))

    result = margins(read_table(os.path.join(folder, "headroom.txt")), found)
    with open(os.path.join(folder, "headroom_devices.txt"), "w") as handle:
        for name, value in sorted(result.items(), key=lambda item: item[1]):
            handle.write(f"{name} {value:.1f}\n")
    name, value = worst(result)
    print(f"worst device: {name}")
    emit("margin_mv", value)
    return 0


if __name__ == "__main__":
    run_script("headroom", main)
