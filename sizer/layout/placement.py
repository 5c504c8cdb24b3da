"""RSP-14T placement check"""

import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from sizer.layout.rules import (ACTIV, CONT, GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT, METAL2,
                                METAL2_PIN, METAL2_TEXT, METAL3, METAL3_PIN, METAL3_TEXT, NWELL,
                                PSD, VIA1, VIA2)
from sizer.layout.rules import TEXT as DEVICE_TEXT
from sizer.topology import CONNECTIONS, PORTS, STORAGE_NODES

TOP_CELL = "rsp14t"

METAL1_LABELS = (METAL1_TEXT, METAL1_PIN)
METAL2_LABELS = (METAL2_TEXT, METAL2_PIN)
METAL3_LABELS = (METAL3_TEXT, METAL3_PIN)

NAMED_NETS = frozenset(PORTS) | frozenset(STORAGE_NODES)
INTERNAL_NETS = frozenset(
    net for kind, drain, gate, source in CONNECTIONS.values()
    for net in (drain, gate, source)
) - NAMED_NETS

ROW_KEYS = ("name", "device", "from", "min_um")
EXTRACTED_KINDS = {"NMOS": "nmos", "PMOS": "pmos"}

# compare with a margin far below one database unit so that a gap equal to its limit passes
TOLERANCE_UM = 1e-9


class CheckError(Exception):
    """An input that the check cannot judge."""


def load_limits(paths):
    rows = []
    for path in paths:
        path = Path(path)
        try:
            data = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise CheckError(f"{path}: limits file not found")
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise CheckError(f"{path}: not valid TOML ({error})")

        unknown = sorted(set(data) - {"separation"})
        if unknown:
            raise CheckError(f"{path}: unknown key {', '.join(unknown)}")
        table = data.get("separation")
        if not isinstance(table, list) or not table:
            raise CheckError(f"{path}: no [[separation]] rows")

        for index, row in enumerate(table, start=1):
            rows.append(_check_row(path, index, row))

    names = [row["name"] for row in rows]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise CheckError(f"row {', '.join(doubled)} given more than once")
    return rows


def _check_row(path, index, row):
    where = f"{path}: separation row {index}"
    if not isinstance(row, dict):
        raise CheckError(f"{where} is not a table")
    unknown = sorted(set(row) - set(ROW_KEYS))
    if unknown:
        raise CheckError(f"{where}: unknown key {', '.join(unknown)}")
    missing = [key for key in ROW_KEYS if key not in row]
    if missing:
        raise CheckError(f"{where}: missing key {', '.join(missing)}")

    name, device, others, min_um = (row[key] for key in ROW_KEYS)
    if not isinstance(name, str) or not name:
        raise CheckError(f"{where}: name must be a non-empty string")
    where = f"{path}: row {name}"
    if device not in CONNECTIONS:
        raise CheckError(f"{where}: unknown device {device!r}")
    if not isinstance(others, list) or not others:
        raise CheckError(f"{where}: from must be a non-empty list of devices")
    for other in others:
        if other not in CONNECTIONS:
            raise CheckError(f"{where}: unknown device {other!r}")
    if device in others:
        raise CheckError(f"{where}: from lists {device} itself")
    if len(set(others)) != len(others):
        raise CheckError(f"{where}: from repeats a device")

    # reject booleans, which TOML keeps apart but Python counts as integers
    if isinstance(min_um, bool) or not isinstance(min_um, (int, float)):
        raise CheckError(f"{where}: min_um {min_um!r} is not a number")
    if not math.isfinite(min_um) or min_um <= 0:
        raise CheckError(f"{where}: min_um {min_um!r} must be a positive number of um")
    return {"name": name, "device": device, "from": list(others), "min_um": float(min_um)}


def read_layout(gds_path, top_cell=TOP_CELL):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise CheckError(f"{gds_path}: GDS not found")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise CheckError(f"{gds_path}: unreadable GDS ({error})")
    top = layout.cell(top_cell)
    if top is None:
        raise CheckError(f"{gds_path}: top cell {top_cell} not found")

    # flatten the copy read into memory, never the file
    top.flatten(-1, True)
    return layout, top


def _layer(layout, layer):
    return layout.layer(db.LayerInfo(*layer))


def _texts(layout, top, layer):
    shapes = top.shapes(_layer(layout, layer))
    for shape in shapes.each(db.Shapes.STexts):
        yield shape.text.string, shape.text.trans.disp


def find_labels(layout, top):
    points = {name: [] for name in CONNECTIONS}
    for string, point in _texts(layout, top, DEVICE_TEXT):
        if string in points:
            points[string].append(point)

    labels, errors = {}, []
    for name, found in points.items():
        if not found:
            errors.append(f"{name}: no device label on {DEVICE_TEXT[0]}/{DEVICE_TEXT[1]}")
        elif len(found) > 1:
            where = ", ".join(_um(layout, point) for point in found)
            errors.append(f"{name}: device label appears {len(found)} times ({where})")
        else:
            labels[name] = found[0]
    return labels, errors


def find_activ(layout, top, labels):
    activ = db.Region(top.begin_shapes_rec(_layer(layout, ACTIV))).merged()
    polygons = list(activ.each())
    shapes, errors = {}, []
    for name, point in labels.items():
        holding = [polygon for polygon in polygons if polygon.inside(point)]
        if not holding:
            errors.append(f"{name}: no Activ under its label at {_um(layout, point)}")
        else:
            shapes[name] = holding[0]
    return shapes, errors


def _segment_distance(point, start, end):
    dx, dy = end.x - start.x, end.y - start.y
    px, py = point.x - start.x, point.y - start.y
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, (px * dx + py * dy) / length2))
    return math.hypot(px - t * dx, py - t * dy)


def polygon_distance(first, second):
    """Shortest distance between two polygons in database units, 0 when they touch or overlap."""
    first_edges = list(first.each_edge())
    second_edges = list(second.each_edge())
    for edge in first_edges:
        for other in second_edges:
            if edge.intersects(other):
                return 0.0

    # test containment by one point of each, since no edges cross
    if first.inside(second.point_hull(0)) or second.inside(first.point_hull(0)):
        return 0.0

    distance = math.inf
    for edges, other_edges in ((first_edges, second_edges), (second_edges, first_edges)):
        for edge in edges:
            for other in other_edges:
                distance = min(distance, _segment_distance(edge.p1, other.p1, other.p2))
    return distance


def measure(layout, rows, shapes):
    pairs, summaries, errors = [], [], []
    for row in rows:
        device = row["device"]
        row_pairs = []
        for other in row["from"]:
            lacking = [name for name in (device, other) if name not in shapes]
            if lacking:
                errors.append(f"{row['name']}: cannot measure {device} to {other}, "
                              f"no Activ for {', '.join(lacking)}")
                continue
            distance_um = polygon_distance(shapes[device], shapes[other]) * layout.dbu
            row_pairs.append({
                "row": row["name"],
                "device": device,
                "other": other,
                "distance_um": round(distance_um, 9),
                "min_um": row["min_um"],
                "pass": distance_um >= row["min_um"] - TOLERANCE_UM,
            })
        pairs.extend(row_pairs)

        # leave the least distance empty when a pair was not measured
        if len(row_pairs) != len(row["from"]):
            summaries.append({"row": row["name"], "device": device, "min_um": row["min_um"],
                              "least_um": None, "least_other": None, "pass": False})
            continue
        least = min(row_pairs, key=lambda pair: pair["distance_um"])
        summaries.append({
            "row": row["name"],
            "device": device,
            "min_um": row["min_um"],
            "least_um": least["distance_um"],
            "least_other": least["other"],
            "pass": all(pair["pass"] for pair in row_pairs),
        })
    return pairs, summaries, errors


def extract(layout, top):
    """Extract MOS3 devices and nets; return the netlist maker and its layers."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    names = {"activ": ACTIV, "gatpoly": GATPOLY, "cont": CONT, "metal1": METAL1,
             "via1": VIA1, "metal2": METAL2, "via2": VIA2, "metal3": METAL3,
             "psd": PSD, "nwell": NWELL}
    layers = {name: l2n.make_polygon_layer(_layer(layout, layer), name)
              for name, layer in names.items()}
    activ, gatpoly, nwell, psd = (layers[name] for name in ("activ", "gatpoly", "nwell", "psd"))

    # split Activ into channels, source/drain diffusion and ties
    gate = activ & gatpoly
    derived = {
        "ngate": (gate - nwell) - psd,
        "pgate": (gate & nwell) & psd,
        "nsd": ((activ - nwell) - psd) - gatpoly,
        "psd_fet": ((activ & nwell) & psd) - gatpoly,
        "ntap": ((activ & nwell) - psd) - gatpoly,
        "ptap": ((activ & psd) - nwell) - gatpoly,
    }
    for name, region in derived.items():
        l2n.register(region, name)
    layers.update(derived)

    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                        {"SD": derived["nsd"], "G": derived["ngate"], "P": gatpoly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"),
                        {"SD": derived["psd_fet"], "G": derived["pgate"], "P": gatpoly})

    conductors = ("nsd", "psd_fet", "ntap", "ptap", "gatpoly", "cont", "metal1", "via1", "metal2",
                  "via2", "metal3")
    for name in conductors:
        l2n.connect(layers[name])
    for name in ("nsd", "psd_fet", "ntap", "ptap", "gatpoly", "metal1"):
        l2n.connect(layers[name], layers["cont"])
    l2n.connect(layers["metal1"], layers["via1"])
    l2n.connect(layers["via1"], layers["metal2"])
    l2n.connect(layers["metal2"], layers["via2"])
    l2n.connect(layers["via2"], layers["metal3"])

    # join a tie butted against a source through the silicide, as the kit's LVS does
    l2n.connect(derived["nsd"], derived["ptap"])
    l2n.connect(derived["psd_fet"], derived["ntap"])

    l2n.extract_netlist()
    return l2n, layers


def _net_names(layout, top, l2n, layers):
    """Map each labelled net's cluster id to its set of names; list labels on no metal."""
    names, errors = {}, []
    for label_layers, metal in ((METAL1_LABELS, "metal1"), (METAL2_LABELS, "metal2"),
                                (METAL3_LABELS, "metal3")):
        for layer in label_layers:
            for string, point in _texts(layout, top, layer):
                net = l2n.probe_net(layers[metal], point)
                if net is None:
                    errors.append(f"net label {string} at {_um(layout, point)} "
                                  f"({layer[0]}/{layer[1]}) lies on no {metal.capitalize()}")
                    continue
                names.setdefault(net.cluster_id, set()).add(string)
    for cluster, found in names.items():
        if len(found) > 1:
            errors.append(f"one net carries the labels {', '.join(sorted(found))}")
    return names, errors


def _channel(l2n, device):
    gate_id = device.device_class().terminal_id("G")
    net = device.net_for_terminal(gate_id)
    if net is None:
        return []
    for terminal in net.each_terminal():
        if terminal.device().id() == device.id() and terminal.terminal_id() == gate_id:
            shapes = l2n.shapes_of_terminal(terminal)
            return [polygon for region in shapes.values() for polygon in region.each()]
    return []


def _orientations(table, extracted):
    """Yield the internal-net assignment and the drain/source ends of each fitting orientation."""
    kind, drain, gate, source = table
    for ends in ((extracted["D"], extracted["S"]), (extracted["S"], extracted["D"])):
        assignment = {}
        fits = True
        for wanted, net in zip((drain, gate, source), (ends[0], extracted["G"], ends[1])):
            if wanted not in INTERNAL_NETS:
                fits = fits and net["name"] == wanted
            elif net["id"] is None or net["name"] is not None:
                fits = False
            else:
                fits = fits and assignment.setdefault(wanted, net["id"]) == net["id"]
        if fits:
            yield assignment, ends


def _extend(mapping, assignment):
    """Merge one device's assignment into the mapping, keeping it one to one, or return None."""
    merged = dict(mapping)
    for internal, cluster in assignment.items():
        if merged.setdefault(internal, cluster) != cluster:
            return None
    if len(set(merged.values())) != len(merged):
        return None
    return merged


def _assign(order, candidates, mapping):
    """Search depth first for one internal-net mapping that fits every device."""
    if not order:
        return mapping
    for assignment, _ in candidates[order[0]]:
        merged = _extend(mapping, assignment)
        if merged is not None:
            found = _assign(order[1:], candidates, merged)
            if found is not None:
                return found
    return None


def _internal_conflicts(candidates):
    """Name the devices whose internal nets land on different nets, or share one net."""
    seen = {}
    for name, assignments in candidates.items():
        for assignment, _ in assignments:
            for internal, cluster in assignment.items():
                seen.setdefault(internal, {}).setdefault(cluster, set()).add(name)
    lines, involved = [], set()
    for internal in sorted(seen):
        if len(seen[internal]) > 1:
            for cluster, names in sorted(seen[internal].items()):
                lines.append(f"{internal} of {', '.join(sorted(names))} on unnamed net {cluster}")
                involved |= names
    owners = {}
    for internal, clusters in seen.items():
        for cluster, names in clusters.items():
            owners.setdefault(cluster, {})[internal] = names
    for cluster, by_internal in sorted(owners.items()):
        if len(by_internal) > 1:
            names = set().union(*by_internal.values())
            lines.append(f"{' and '.join(sorted(by_internal))} share unnamed net {cluster} "
                         f"({', '.join(sorted(names))})")
            involved |= names
    return lines, involved


def _describe(net):
    return net["name"] if net["name"] is not None else f"unnamed net {net['id']}"


def check_identity(layout, top, labels):
    try:
        l2n, layers = extract(layout, top)
    except RuntimeError as error:
        return {"pass": False, "errors": [f"extraction failed ({error})"], "devices": []}

    errors = [f"extraction: {entry.message}" for entry in l2n.each_log_entry()
              if entry.severity == db.LogEntryData.Error]
    names, label_errors = _net_names(layout, top, l2n, layers)
    errors.extend(label_errors)

    circuit = l2n.netlist().circuit_by_name(top.name)
    devices = list(circuit.each_device()) if circuit is not None else []
    if not devices:
        errors.append("no MOS device extracted")

    def net_of(device, terminal):
        net = device.net_for_terminal(device.device_class().terminal_id(terminal))
        if net is None:
            return {"id": None, "name": None}
        found = names.get(net.cluster_id, set())
        return {"id": net.cluster_id, "name": ",".join(sorted(found)) if found else None}

    # find the extracted device under each label
    channels = {device.id(): _channel(l2n, device) for device in devices}
    owner = {}
    for name, point in labels.items():
        holding = [device for device in devices
                   if any(polygon.inside(point) for polygon in channels[device.id()])]
        if not holding:
            errors.append(f"{name}: label at {_um(layout, point)} sits on no extracted device")
        else:
            owner.setdefault(holding[0].id(), []).append(name)

    by_label, records = {}, []
    for device in devices:
        held = owner.get(device.id(), [])
        where = f"({device.trans.disp.x:.3f}, {device.trans.disp.y:.3f}) um"
        kind = EXTRACTED_KINDS.get(device.device_class().name)
        if not held:
            errors.append(f"{kind} device at {where} has no label")
        elif len(held) > 1:
            errors.append(f"labels {', '.join(sorted(held))} sit on one device at {where}")
        else:
            by_label[held[0]] = {"kind": kind, "where": where,
                                 **{terminal: net_of(device, terminal) for terminal in "DGS"}}

    # compare kind and named nets first, so a failure names its device
    candidates = {}
    for name in sorted(by_label):
        table = CONNECTIONS[name]
        found = by_label[name]
        record = {"device": name, "at_um": found["where"], "kind": found["kind"],
                  "drain": _describe(found["D"]), "gate": _describe(found["G"]),
                  "source": _describe(found["S"]),
                  "table": dict(zip(("kind", "drain", "gate", "source"), table)),
                  "pass": False}
        if found["kind"] != table[0]:
            errors.append(f"{name}: extracted {found['kind']}, table {table[0]}")
        else:
            candidates[name] = list(_orientations(table, found))
            if candidates[name]:
                drain, source = candidates[name][0][1]
                record.update(drain=_describe(drain), source=_describe(source))
                record["pass"] = True
            else:
                errors.append(f"{name}: nets drain {record['drain']}, gate {record['gate']}, "
                              f"source {record['source']} differ from table "
                              f"drain {table[1]}, gate {table[2]}, source {table[3]}")
        records.append(record)

    # map the internal nets one to one across all devices
    internal = {}
    passed = {record["device"]: candidates[record["device"]] for record in records if record["pass"]}
    mapping = _assign(sorted(passed), passed, {})
    if mapping is None:
        lines, involved = _internal_conflicts(passed)
        errors.append("internal nets do not map one to one onto unnamed nets: "
                      + ("; ".join(lines) or "no consistent choice of source and drain"))
        for record in records:
            if record["device"] in involved or not involved:
                record["pass"] = False
    else:
        internal = {name: f"unnamed net {cluster}" for name, cluster in sorted(mapping.items())}

    complete = len(records) == len(CONNECTIONS) and all(record["pass"] for record in records)
    return {"pass": not errors and complete,
            "errors": errors, "devices": records, "internal_nets": internal}


def _um(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) um"


def run(gds_path, limit_paths, top_cell=TOP_CELL):
    result = {"gds": str(gds_path), "top_cell": top_cell,
              "limits": [str(path) for path in limit_paths],
              "pass": False, "errors": [], "pairs": [], "rows": [], "identity": None}
    try:
        print(f"placement: reading limits {', '.join(result['limits'])}")
        rows = load_limits(limit_paths)
        print(f"placement: reading {gds_path}")
        layout, top = read_layout(gds_path, top_cell)
    except CheckError as error:
        result["errors"].append(str(error))
        return result

    labels, errors = find_labels(layout, top)
    shapes, activ_errors = find_activ(layout, top, labels)
    print(f"placement: measuring {len(rows)} rows")
    pairs, summaries, measure_errors = measure(layout, rows, shapes)
    print("placement: extracting devices and nets")
    identity = check_identity(layout, top, labels)

    result["errors"] = errors + activ_errors + measure_errors
    result["pairs"] = pairs
    result["rows"] = summaries
    result["identity"] = identity
    result["pass"] = (not result["errors"] and all(row["pass"] for row in summaries)
                      and identity["pass"])
    return result


def print_table(result):
    if result["pairs"]:
        print(f"{'row':<20} {'device':<6} {'other':<6} {'distance_um':>11} {'min_um':>7}  result")
        for pair in result["pairs"]:
            verdict = "pass" if pair["pass"] else "FAIL"
            print(f"{pair['row']:<20} {pair['device']:<6} {pair['other']:<6} "
                  f"{pair['distance_um']:>11.3f} {pair['min_um']:>7.3f}  {verdict}")
    for row in result["rows"]:
        verdict = "pass" if row["pass"] else "FAIL"
        least = "none" if row["least_um"] is None else f"{row['least_um']:.3f} um to {row['least_other']}"
        print(f"least {row['row']}: {least} (min {row['min_um']:.3f} um) {verdict}")
    identity = result["identity"]
    if identity is not None:
        matched = sum(record["pass"] for record in identity["devices"])
        print(f"identity: {'pass' if identity['pass'] else 'FAIL'}, "
              f"{matched} of {len(CONNECTIONS)} devices match the connection table")
        for error in identity["errors"]:
            print(f"identity: {error}")
    for error in result["errors"]:
        print(f"error: {error}")
    print(f"placement: {'PASS' if result['pass'] else 'FAIL'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizer.layout.placement",
                                     description="Check device separations and identities of the RSP-14T layout.")
    parser.add_argument("--gds", required=True, help="layout to check")
    parser.add_argument("--limits", required=True, action="append",
                        help="separation limits (TOML); may be given more than once")
    parser.add_argument("--out", required=True, help="JSON report to write")
    parser.add_argument("--cell", default=TOP_CELL, help="top cell of the layout")
    arguments = parser.parse_args(argv)

    result = run(arguments.gds, arguments.limits, arguments.cell)
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=2) + "\n")
    print_table(result)
    print(f"placement: wrote {out}")

    # exit 2 when an input cannot be judged and 1 when a judged limit is not met
    if result["errors"]:
        return 2
    return 0 if result["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
