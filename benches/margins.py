"""Saturation and triode margins of the filter's unit devices, the unit-to-replica density and the
node common modes under swing, which the hd3 bench measures beside its sine at f_o."""

import math
import re
import sys

import lockpoint
import search
import spice

UNITS = {
    "gk": "xcore.xfilter.xgk.xcore",
    "ga0": "xcore.xfilter.xga0a.xcore",
    "gmr": "xcore.xfilter.xgmra.xcore",
}
INTEGRATORS = {"int1": "xcore.xfilter.xint1", "int2": "xcore.xfilter.xint2"}
FINGER = "xcore.xfilter.xgk.xcore.xmip1"
REPLICA = ("xcore.xcmgen.xm1", "sky130_fd_pr__nfet_01v8_lvt")
CODES = (0, 32, 63)
MID_CODE = 32
# xmbr is the input finger on vcm that sets pcas
KINDS = (("xmi", "input"), ("xmbr", "input"), ("xmp", "mirror"), ("xmn", "mirror"), ("xmt", "triode"))
SATURATION = ("vds", "vdsat")
TRIODE = ("vds", "vgs", "vth")

DEVICE_LINE = re.compile(r"^@m\.(?P<path>[a-z0-9_.]+)\.m(?P<model>sky130_fd_pr__[a-z0-9_]+)\[(?P<quantity>[a-z0-9_]+)\]"
                         r"\s*=\s*(?P<value>\S+)\s*$")


class MarginError(ValueError):
    pass


def subckt_lines(netlist, name):
    """Instance lines of one subcircuit, with continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    start = next((i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        raise MarginError(f"no subcircuit {name} in the netlist")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise MarginError(f"subcircuit {name} has no .ends")
    return [line.lower() for line in lines[start + 1:end] if line.strip() and not line.lstrip().startswith("*")]


def transistors(lines, cell):
    """(name, model, w, l) of each kit MOS instance."""
    found = []
    for line in lines:
        fields = line.split()
        model = next((f for f in fields[1:] if f.startswith("sky130_fd_pr__")), None)
        if model is None or "fet" not in model:
            continue
        params = dict(f.split("=", 1) for f in fields if "=" in f)
        try:
            found.append((fields[0], model, round(float(params["w"]), 4), round(float(params["l"]), 4)))
        except (KeyError, ValueError):
            raise MarginError(f"{fields[0]} in {cell} has no readable w and l") from None
    return found


def kind_of(name):
    return next((kind for prefix, kind in KINDS if name.startswith(prefix)), None)


def unit_devices(netlist):
    """(name, model, w, l, kind) of every transistor in ota_core; kind is None for the bias diodes."""
    devices = [(*device, kind_of(device[0])) for device in transistors(subckt_lines(netlist, "ota_core"), "ota_core")]
    for kind in ("input", "mirror", "triode"):
        if not any(d[4] == kind for d in devices):
            raise MarginError(f"ota_core has no {kind} devices")
    return devices


def integrator_devices(netlist, unit):
    """(name inside the integrator, model, kind, label) of the devices that its units hold.

    A schematic integrator is measured in its first unit, by name. An extracted one is
    flat and renumbered, so each of its transistors takes the kind of the ota_core
    devices of the same model, W and L, and every unit is measured.
    """
    lines = subckt_lines(netlist, "integrator")
    cores = [line.split()[0] for line in lines if line.split()[-1] == "ota_core"]
    if cores:
        return [(f"{cores[0]}.{name}", model, kind, name) for name, model, _, _, kind in unit if kind]

    signatures = {}
    for name, model, w, l, kind in unit:
        signatures.setdefault((model, w, l), []).append((name, kind))
    devices, counts = [], {}
    for name, model, w, l in transistors(lines, "integrator"):
        matches = signatures.get((model, w, l))
        if matches is None:
            raise MarginError(f"{name} in the extracted integrator ({model} w={w} l={l}) matches no ota_core device")
        kinds = {kind for _, kind in matches}
        if len(kinds) > 1:
            raise MarginError(f"{name} in the extracted integrator could be any of {sorted(n for n, _ in matches)}")
        counts[model, w, l] = counts.get((model, w, l), 0) + 1
        kind = kinds.pop()
        if kind:
            devices.append((name, model, kind, "/".join(n for n, _ in matches)))
    units = {counts.get(signature, 0) / len(matches) for signature, matches in signatures.items()}
    if len(units) != 1 or not next(iter(units)).is_integer() or next(iter(units)) < 1:
        raise MarginError("the extracted integrator does not hold a whole number of ota_core units")
    return devices


def check_hierarchy(text):
    """Fail early where a unit path would not reach its devices."""
    expected = {"filter": {"xgk": "ota", "xga0a": "ota", "xgmra": "ota", "xint1": "integrator", "xint2": "integrator"},
                "ota": {"xcore": "ota_core"}}
    for parent, names in expected.items():
        instances = {line.split()[0]: line.split() for line in subckt_lines(text, parent)}
        for name, cell in names.items():
            if name not in instances or cell not in instances[name]:
                raise MarginError(f"{parent} has no {name} of {cell}")


def vector(path, model, quantity):
    return f"@m.{path}.m{model}[{quantity}]"


def probed(netlist):
    """(full path, model, kind) of each measured device, and a label of each path for the log."""
    unit = unit_devices(netlist)
    devices, labels = [], {}
    for prefix in UNITS.values():
        for name, model, _, _, kind in unit:
            if kind:
                devices.append((f"{prefix}.{name}", model, kind))
    inside = integrator_devices(netlist, unit)
    for prefix in INTEGRATORS.values():
        for name, model, kind, label in inside:
            devices.append((f"{prefix}.{name}", model, kind))
            labels[f"{prefix}.{name}"] = label
    return devices, labels


def print_lines(devices):
    """ngspice print lines for every quantity the margins need, one device a line."""
    lines = []
    for path, model, kind in devices:
        quantities = TRIODE if kind == "triode" else SATURATION
        lines.append("print " + " ".join(vector(path, model, q) for q in quantities))
    return "\n".join(lines)


def parse_devices(log):
    """{path: {"model": model, quantity: value}} from the device lines that ngspice printed."""
    table = {}
    for line in log.splitlines():
        if not line.startswith("@m."):
            continue
        match = DEVICE_LINE.match(line.strip())
        if not match:
            raise MarginError(f"unreadable device line: {line!r}")
        try:
            value = float(match["value"])
        except ValueError:
            raise MarginError(f"unreadable value in {line!r}") from None
        if not math.isfinite(value):
            raise MarginError(f"value is not finite in {line!r}")
        entry = table.setdefault(match["path"], {"model": match["model"]})
        if entry["model"] != match["model"]:
            raise MarginError(f"{match['path']} printed as {entry['model']} and {match['model']}")
        if match["quantity"] in entry:
            raise MarginError(f"{match['path']}[{match['quantity']}] printed twice")
        entry[match["quantity"]] = value
    return table


def quantities(table, path, names):
    if path not in table:
        raise MarginError(f"no values for {path}")
    missing = [n for n in names if n not in table[path]]
    if missing:
        raise MarginError(f"{path} lacks {', '.join(missing)}")
    return [table[path][n] for n in names]


def saturation_margins(table, paths):
    """V_DS - V_DSAT of each device in volts.

    The kit's BSIM4 cards report a PMOS's vds, vgs, vth and vdsat as source-referenced
    magnitudes, positive in saturation, so one formula serves both types. vdsat is
    never negative there, so a negative one means sign-flipped data and fails.
    """
    margins = {}
    for path in paths:
        vds, vdsat = quantities(table, path, SATURATION)
        if vdsat <= 0:
            raise MarginError(f"{path} has vdsat {vdsat}: not a magnitude")
        margins[path] = vds - vdsat
    return margins


def triode_ratio(vds, overdrive):
    """V_DS / (V_GS - V_T), infinite once the gate falls to threshold."""
    return vds / overdrive if overdrive > 0 else math.inf


def triode_ratios(table, paths):
    ratios = {}
    for path in paths:
        vds, vgs, vth = quantities(table, path, TRIODE)
        ratios[path] = triode_ratio(vds, vgs - vth)
    return ratios


def worst(values, sense):
    """(key, value) of the smallest or largest value."""
    if not values:
        raise MarginError("no values to pick from")
    if any(math.isnan(v) for v in values.values()):
        raise MarginError("a value is nan")
    pick = {"min": min, "max": max}.get(sense)
    if pick is None:
        raise MarginError(f"unknown sense {sense}")
    key = pick(values, key=values.get)
    return key, values[key]


def density(table, unit_finger, replica):
    (unit,) = quantities(table, unit_finger, ("id",))
    (reference,) = quantities(table, replica, ("id",))
    if unit <= 0 or reference <= 0:
        raise MarginError(f"drain currents {unit} and {reference} must be positive")
    return unit / reference


def peak_control(devices, start, stop):
    """Vectors and meas lines for each device's extreme over start to stop, and the key of each index.

    A meas result takes the name of the vector it measures if they match, so the
    results carry their own suffix.
    """
    saves, lines, keys = [], [], []
    for index, (path, model, kind) in enumerate(devices):
        keys.append(path)
        window = f"from={start:.6e} to={stop:.6e}"
        v = {q: vector(path, model, q) for q in (TRIODE if kind == "triode" else SATURATION)}
        saves += v.values()
        if kind == "triode":
            lines.append(f"let overdrive_{index} = {v['vgs']} - {v['vth']}")
            lines.append(f"let ratio_{index} = {v['vds']} / overdrive_{index}")
            lines.append(f"meas tran overdrive_{index}_min min overdrive_{index} {window}")
            lines.append(f"meas tran ratio_{index}_max max ratio_{index} {window}")
        else:
            lines.append(f"let margin_{index} = {v['vds']} - {v['vdsat']}")
            lines.append(f"meas tran margin_{index}_min min margin_{index} {window}")
    return "save " + " ".join(saves), "\n".join(lines), keys


def peak_results(figures, devices, keys):
    """Smallest margin of each saturated device and largest ratio of each triode device."""
    margins, ratios = {}, {}
    for index, ((path, _, kind), key) in enumerate(zip(devices, keys)):
        if path != key:
            raise MarginError(f"device {index} is {key}, expected {path}")
        if kind == "triode":
            overdrive, ratio = spice.need(figures, f"overdrive_{index}_min", f"ratio_{index}_max")
            ratios[path] = ratio if overdrive > 0 else math.inf
        else:
            (margins[path],) = spice.need(figures, f"margin_{index}_min")
    return margins, ratios


def split(devices):
    saturated = [path for path, _, kind in devices if kind != "triode"]
    triodes = [path for path, _, kind in devices if kind == "triode"]
    return saturated, triodes


def short(path, labels):
    name = path.removeprefix("xcore.xfilter.")
    label = labels.get(path, "")
    return f"{name} ({label})" if label and not name.endswith(label) else name


def dc_point(corner, code, devices):
    extra = ""
    if code == 32:
        models = {path: model for path, model, _ in devices}
        if FINGER not in models:
            raise MarginError(f"no input finger {FINGER}")
        extra = f"print {vector(*REPLICA, 'id')} {vector(FINGER, models[FINGER], 'id')}\n"
    deck = search.core_bench(corner, code, extra=spice.KLU) + "\n.control\nop\n" + print_lines(devices) + "\n" + extra + ".endc\n.end\n"
    name = f"op_{code:02d}"
    _, folder = spice.run(corner, name, deck)
    return parse_devices((folder / f"{name}.log").read_text())


# the square wave runs 16 us from the operating point and is judged over its last 8 us, where the
# start's own common-mode step has settled and a pumped oscillation has had time to grow
SQUARE_STOP_US = lockpoint.STOP_US
SQUARE_FROM_US = lockpoint.FROM_US


def swing_run(corner, name, code, fo=None, devices=(), after="", saves=()):
    """The sine at fo, or the square wave when fo is None, at a frozen code: each node's largest
    common-mode error over the measured window and, for the given devices, their peak margins; after
    adds control lines to the deck and saves its vectors."""
    if fo is None:
        start, stop = SQUARE_FROM_US * 1e-6, SQUARE_STOP_US * 1e-6
    else:
        start, stop = search.sine_window(fo)
    save, measures, keys = peak_control(devices, start, stop) if devices else ("save", "", [])
    save += " " + " ".join(dict.fromkeys(search.common_mode_saves() + tuple(saves)))
    measures += "\n" + search.common_mode_swing_control(start, stop, "swing") + "\n" + after
    if fo is None:
        # KLU: the margins and swings are read to 0.1 and 0.01 mV, far above the few uV that it moves a transient
        deck = search.square_deck(corner, code, SQUARE_STOP_US, before=save, after=measures, extra=spice.KLU)
    else:
        # the sine is the hd3 bench's own, on the default solver, which its third harmonic needs
        deck = search.sine_deck(corner, code, fo, before=save, after=measures)
    figures, folder = spice.run(corner, name, deck)
    peaks = peak_results(figures, devices, keys) if devices else None
    return search.common_mode_swings(figures, "swing"), peaks, folder


def report(label, margins, ratios, labels, table=None):
    device, margin = worst(margins, "min")
    print(f"margin_{label}_mv = {1e3 * margin:.1f}")
    detail = ""
    if table is not None:
        vds, vdsat = quantities(table, device, SATURATION)
        detail = f" (vds {vds:.3f} V, vdsat {vdsat:.3f} V)"
    print(f"  smallest margin at {short(device, labels)}{detail}")
    device, ratio = worst(ratios, "max")
    print(f"triode_{label} = {ratio:.3f}")
    print(f"  largest triode ratio at {short(device, labels)}")


def held_swing(*runs):
    """Largest bp or lp common-mode error over the runs, in mV.

    hp is left out, because its error moves integrator 1 and gmr alike.
    """
    if not runs:
        raise MarginError("no swing runs")
    return worst({(index, node): errors[node] for index, errors in enumerate(runs) for node in ("bp", "lp")}, "max")[1]


def report_swing(label, errors):
    for node, error in errors.items():
        print(f"cm_{label}_{node}_mv = {error:.2f}")


def headroom(corner, code, fo, sine_after=""):
    """Print the margins at codes 0, 32 and 63 and at the current peaks of the sine at fo and the square
    wave at code, the density at code 32 and the common-mode swings; the sine's deck takes sine_after.
    Returns the square wave's edge sample at code, which the lock point starts from.

    One deck at a time within the bench's share of the cores, the longest (the sine) first; the DC
    figures go out before the mid-code square wave, so that they stay in the log if it fails.
    """
    netlist = corner.netlist.read_text()
    check_hierarchy(netlist + "\n" + "\n".join((spice.ROOT / name).read_text() for name in search.CORE_FILES))
    devices, labels = probed(netlist)
    saturated, triodes = split(devices)

    sine_errors, sine_peaks, _ = swing_run(corner, "sine", code, fo, devices, after=sine_after)
    square_errors, square_peaks, square_folder = swing_run(corner, f"square_{code:02d}", code, None, devices,
                                                           after=lockpoint.CONTROL, saves=lockpoint.SAVES)
    tables = {c: dc_point(corner, c, devices) for c in CODES}
    for c, table in tables.items():
        report(f"code{c}", saturation_margins(table, saturated), triode_ratios(table, triodes), labels, table)
    print(f"density_code32 = {density(tables[32], FINGER, REPLICA[0]):.4f}", flush=True)
    mid_errors, _, _ = swing_run(corner, f"square_{MID_CODE}", MID_CODE)

    report("peak", *sine_peaks, labels)
    report("square_peak", *square_peaks, labels)
    report_swing("sine", sine_errors)
    report_swing("square", square_errors)
    report_swing(f"square{MID_CODE}", mid_errors)
    print(f"cm_swing_mv = {held_swing(sine_errors, square_errors, mid_errors):.2f}")
    return lockpoint.read_sample(corner, square_folder)
