"""Input-referred offset shares of the OTA1 devices from the kit's Pelgrom constants and an operating point."""

import argparse
import math
import os
import re
import sys

from measure.bitstream import MeasureError

# Every device that carries the signal current, by group. The switches of the CMFB are left out,
# since their Vt does not set a DC current in the branches.
GROUPS = (
    ("input pair", "pair", ("XM1", "XM2")),
    ("NMOS sinks", "source", ("XMS1", "XMS2", "XMS3", "XMS4")),
    ("PMOS sources", "source", ("XMP1", "XMP2")),
    ("NMOS cascodes", "cascode", ("XMC1", "XMC2")),
    ("PMOS cascodes", "cascode", ("XMC3", "XMC4")),
    ("tail", "common", ("XMT",)),
)
PARAMETERS = ("id", "gm", "gds", "gmbs", "vds")
INSTANCE = "xota"
DEFAULT_MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/combined/continuous/models_global.spice")


def read_netlist(path):
    """MOSFETs of the subcircuit: name to drain, gate, source, bulk, model, W, L and m."""
    with open(path) as handle:
        lines = []
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                lines.append(line)

    devices = {}
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X") or len(words) < 6 or "fet" not in words[5]:
            continue
        values = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            values[key.lower()] = value
        try:
            width, length = float(values["w"]), float(values["l"])
            multiplicity = int(values.get("m", values.get("mult", 1)))
        except (KeyError, ValueError) as error:
            raise MeasureError(f"{path}: no usable W, L or m on {words[0]} ({error})")
        devices[words[0].upper()] = {
            "drain": words[1], "gate": words[2], "source": words[3], "bulk": words[4], "model": words[5],
            "w": width, "l": length, "m": multiplicity,
        }
    if not devices:
        raise MeasureError(f"{path}: no MOSFET found")
    return devices


def read_constants(path):
    """Pelgrom Vt constants of the kit in V um, by model."""
    constants = {}
    with open(path) as handle:
        for line in handle:
            found = re.match(r"\+\s*sw_mm_vth0_(\S+)\s*=\s*([-+0-9.eE]+)\s*(;|$)", line)
            if found:
                constants[found.group(1)] = float(found.group(2))
    if not constants:
        raise MeasureError(f"{path}: no sw_mm_vth0_ constant found")
    return constants


def read_point(path):
    """Operating point lines "opshare DEVICE PARAMETER VALUE" from the ngspice output."""
    point = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0] != "opshare":
                continue
            if len(words) != 4:
                raise MeasureError(f"{path}:{number}: expected opshare DEVICE PARAMETER VALUE, got {line.strip()!r}")
            try:
                value = float(words[3])
            except ValueError:
                raise MeasureError(f"{path}:{number}: {words[3]!r} is not a number")
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {words[3]!r} is not finite")
            if (words[1].upper(), words[2].lower()) in point:
                raise MeasureError(f"{path}:{number}: {words[2]} of {words[1]} given twice")
            point[(words[1].upper(), words[2].lower())] = value
    return point


def probes(devices):
    """ngspice control lines that print the operating point of every grouped device."""
    lines = []
    for _, _, names in GROUPS:
        for name in names:
            if name not in devices:
                raise MeasureError(f"{name} is not in the netlist")
            for parameter in PARAMETERS:
                lines.append(f"let opvalue = @m.{INSTANCE}.{name.lower()}.m{devices[name]['model']}[{parameter}]")
                lines.append(f'echo "opshare {name} {parameter} $&opvalue"')
    return lines


def shares(devices, constants, point, groups=GROUPS):
    """Rows per device and shares per group, all in V, S and A."""
    def value(name, parameter):
        if (name, parameter) not in point:
            raise MeasureError(f"no {parameter} for {name} in the operating point")
        return point[(name, parameter)]

    for _, _, names in groups:
        for name in names:
            if name not in devices:
                raise MeasureError(f"{name} is not in the netlist")

    pair = [name for _, role, names in groups if role == "pair" for name in names]
    pair_gm = sum(value(name, "gm") for name in pair) / len(pair)
    if pair_gm <= 0:
        raise MeasureError(f"input pair gm of {pair_gm:g} S")

    table = []
    for group, role, names in groups:
        rows = []
        for name in names:
            device = devices[name]
            model = device["model"]
            if model not in constants:
                raise MeasureError(f"no Vt matching constant for {model}")
            # The kit scales its Vt mismatch by the total W over all fingers, so nf does not enter.
            sigma = constants[model] / math.sqrt(device["w"] * device["l"] * device["m"])
            gm = value(name, "gm")

            # A cascode's Vt error moves its source node, and the branch current changes through the
            # conductance of the devices on that node, degenerated by the cascode itself.
            if role == "cascode":
                node = device["source"]
                below = sum(value(other, "gds") for other, part in devices.items()
                            if other != name and node in (part["drain"], part["source"]))
                effective = gm * below / (below + gm + value(name, "gmbs") + value(name, "gds"))
            elif role == "common":
                effective = 0.0
            else:
                effective = gm
            rows.append({
                "name": name, "model": model, "w": device["w"], "l": device["l"], "m": device["m"],
                "id": abs(value(name, "id")), "vds": abs(value(name, "vds")), "gm": gm,
                "effective": effective, "sigma": sigma, "share": sigma * effective / pair_gm,
            })
        share = math.sqrt(sum(row["share"] ** 2 for row in rows))
        table.append((group, role, rows, share))

    total = math.sqrt(sum(share ** 2 for _, _, _, share in table))
    return pair_gm, table, total


def report(pair_gm, table, total):
    lines = [f"{'group':<14} {'device':<6} {'W/L um':>9} {'m':>2} {'Id uA':>7} {'gm/Id':>6} {'gm uS':>7} "
             f"{'geff uS':>8} {'sVt mV':>7} {'in mV':>6}"]
    for group, role, rows, share in table:
        for row in rows:
            size = f"{row['w']:g}/{row['l']:g}"
            common = role == "common"
            effective = f"{'-':>8}" if common else f"{row['effective'] * 1e6:8.2f}"
            referred = f"{'-':>6}" if common else f"{row['share'] * 1e3:6.3f}"
            lines.append(f"{group:<14} {row['name']:<6} {size:>9} {row['m']:>2} {row['id'] * 1e6:7.2f} "
                         f"{row['gm'] / row['id']:6.2f} {row['gm'] * 1e6:7.1f} {effective} "
                         f"{row['sigma'] * 1e3:7.3f} {referred}")
            if common:
                lines.append(f"{group:<14} {row['name']} at |Vds| {row['vds']:.3f} V moves both sides alike, no share")
        if not common:
            lines.append(f"{group:<14} share {share * 1e3:.3f} mV")
    lines.append(f"pair gm {pair_gm * 1e6:.1f} uS per device")
    lines.append(f"total {total * 1e3:.3f} mV")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("point", nargs="?", help="ngspice output with the opshare lines of --probes")
    parser.add_argument("--netlist", default="spice/bm_ota1.spice")
    parser.add_argument("--models", default=DEFAULT_MODELS, help="the kit's global model parameters")
    parser.add_argument("--probes", action="store_true", help="print the ngspice control lines and stop")
    options = parser.parse_args(arguments)

    devices = read_netlist(options.netlist)
    if options.probes:
        print("\n".join(probes(devices)))
        return
    if not options.point:
        parser.error("an operating point file is needed")

    constants = read_constants(options.models)
    point = read_point(options.point)
    print(report(*shares(devices, constants, point)))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"offset_shares: {error}")
