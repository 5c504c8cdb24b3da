"""Sizing equations"""

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from types import MappingProxyType

import numpy as np
from scipy import integrate, optimize

from sizer import devices
from sizer.devices import default_table
from sizer.measure import MeasureError, largest_square
from sizer.sizing import Device, Sizing

# the comparator's equations stand beside its connection table
from sizer.strongarm import decides, decision_time_ps, offset_sigma_mv  # noqa: F401
from sizer.topology import CONNECTIONS, STORAGE_NODES

VDD = 1.2
LIMITS_PATH = Path(__file__).resolve().parent.parent / "signoff" / "rsp14t.limits.toml"

INTERNAL_NODES = ("a6", "a3", "a0", "a7")
FREE_NODES = STORAGE_NODES + INTERNAL_NODES
DRIVEN_NODES = ("BL", "BLB", "WL", "VDD", "VSS")

# stored states by name: a stored 1 reads Q = 1, QB = 0, S1 = 1, S0 = 0
STORED = {
    1: {"Q": VDD, "QB": 0.0, "S0": 0.0, "S1": VDD},
    0: {"Q": 0.0, "QB": VDD, "S0": VDD, "S1": 0.0},
}

# write stimulus: a 20 ps word-line edge, both bitlines held by their drivers
WL_START_S = 20e-12
WL_EDGE_S = 20e-12
WRITE_HORIZON_S = 20e-9

# strike: equations (1) and (2) of the reference paper, I0 = Q / (tau_a - tau_b)
STRIKE_CHARGE_C = 24e-15
TAU_A_S = 200e-12
TAU_B_S = 50e-12
STRIKE_ONSET_S = 10e-12
STRIKE_WINDOW_S = 2.1e-9
QCRIT_BOUND_C = 240e-15
QCRIT_STEPS = 10

# the node that the feasibility runs found weakest, with the stored value under which it is weakest
WEAKEST_NODE = "QB"
WEAKEST_STORED = 1
# the mirror pair whose order only the layout's asymmetry sets
CANDIDATES = (("QB", 1), ("Q", 0))

# strikes on the three other nodes: the sense of the strike and the node that blocks the upset
STRIKES = {
    "Q": (-1, "QB"),
    "S0": (+1, "Q"),
    "S1": (-1, "QB"),
}

# a conductance from every free node to ground, small beside the least leakage of the cell
GMIN_S = 1e-15
RAIL_REACH_V = 1.0
SENSITIVITY_F = 1e-15


# the count of crossings in the message of a butterfly that meets more than three times
CROSSINGS = re.compile(r"the curves meet (\d+) times")


class EquationError(ValueError):
    pass


def spec_limits(path=LIMITS_PATH):
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise EquationError(f"{path}: cannot read the limits file ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise EquationError(f"{path}: not valid TOML ({error})") from error
    rows = {}
    for row in table.get("spec", []):
        rows[row["name"]] = row
    if not rows:
        raise EquationError(f"{path}: no [[spec]] rows")
    return rows


def _limit(rows, name, key):
    if name not in rows or key not in rows[name]:
        raise EquationError(f"the limits file has no {key} for row {name}")
    return float(rows[name][key])


# ---------------------------------------------------------------- capacitance

EXTRACTED_NAMES = {
    "q": "Q", "qb": "QB", "s0": "S0", "s1": "S1",
    "a0": "a0", "a3": "a3", "a6": "a6", "a7": "a7",
    "bl": "BL", "blb": "BLB", "wl": "WL", "vdd": "VDD", "vss": "VSS",
    "sub!": "VSS", "vsubs": "VSS",
}

# diffusion beside a gate when the schematic gives none, as the kit's subcircuit assumes
DEFAULT_DIFFUSION_UM = 0.34


@dataclass
class NodeCapacitance:
    gate_f: float = 0.0
    overlap_f: float = 0.0
    junction_f: float = 0.0
    wiring_f: float = 0.0

    @property
    def total_f(self):
        return self.gate_f + self.overlap_f + self.junction_f + self.wiring_f


@dataclass
class Capacitances:
    nodes: dict
    coupling: dict
    wiring_source: str

    def matrix(self):
        # build the Maxwell matrix over the free nodes and the coupling to the driven ones
        index = {node: i for i, node in enumerate(FREE_NODES)}
        size = len(FREE_NODES)
        matrix = np.zeros((size, size))
        drive = np.zeros((size, len(DRIVEN_NODES)))
        for node in FREE_NODES:
            matrix[index[node], index[node]] = self.nodes[node].total_f
        for (a, b), value in self.coupling.items():
            if a in index and b in index:
                matrix[index[a], index[b]] -= value
                matrix[index[b], index[a]] -= value
            elif a in index:
                drive[index[a], DRIVEN_NODES.index(b)] += value
            elif b in index:
                drive[index[b], DRIVEN_NODES.index(a)] += value
        return matrix, drive


def _add_coupling(coupling, a, b, value):
    if a == b or value == 0.0:
        return
    key = (a, b) if (a, b) in coupling or (b, a) not in coupling else (b, a)
    coupling[key] = coupling.get(key, 0.0) + value


def _junction_f(model, area_um2, perimeter_um):
    return 1e-15 * (area_um2 * model.junction_ff_per_um2 + perimeter_um * model.junction_ff_per_um)


def capacitances(cell_devices, kind_models, extracted=None):
    nodes = {node: NodeCapacitance() for node in FREE_NODES}
    coupling = {}

    # add gate, overlap and junction of every device
    for name, (kind, drain, gate, source, transistor, size) in cell_devices.items():
        bulk = "VDD" if kind == "pmos" else "VSS"
        model = kind_models[devices.PMOS_MODEL if kind == "pmos" else devices.NMOS_MODEL]
        channel = transistor.gate_capacitance_f - 2 * transistor.overlap_capacitance_f
        overlap = transistor.overlap_capacitance_f
        for node, share in ((drain, channel / 2), (source, channel / 2)):
            if gate in nodes:
                nodes[gate].gate_f += share
            if node in nodes:
                nodes[node].gate_f += share
            _add_coupling(coupling, gate, node, share)
        for node in (drain, source):
            if gate in nodes:
                nodes[gate].overlap_f += overlap
            if node in nodes:
                nodes[node].overlap_f += overlap
            _add_coupling(coupling, gate, node, overlap)
        if extracted is None:
            area = size.w_um * DEFAULT_DIFFUSION_UM
            perimeter = 2 * (size.w_um + DEFAULT_DIFFUSION_UM)
            for node in (drain, source):
                if node in nodes:
                    value = _junction_f(model, area, perimeter)
                    nodes[node].junction_f += value
                    _add_coupling(coupling, node, bulk, value)

    if extracted is None:
        return Capacitances(nodes, coupling, "none: no extracted netlist was given, so wiring is not included")

    # take junctions from the drawn diffusions of the extracted devices
    for record in extracted.devices:
        if record.model not in kind_models:
            raise EquationError(f"extracted device {record.name} has model {record.model}, not a kit MOS")
        model = kind_models[record.model]
        bulk = "VDD" if model.kind == "pmos" else "VSS"
        for piece, area, perimeter in ((record.drain, record.ad_um2, record.pd_um), (record.source, record.as_um2, record.ps_um)):
            node = EXTRACTED_NAMES.get(piece)
            if node is None:
                raise EquationError(f"extracted device {record.name} touches net {piece}, which the cell does not have")
            if node in nodes:
                value = _junction_f(model, area, perimeter)
                nodes[node].junction_f += value
                _add_coupling(coupling, node, bulk, value)

    # add the wiring of every net pair, merged by base name
    for net in sorted(extracted.nodes):
        if net not in EXTRACTED_NAMES:
            raise EquationError(f"the extracted netlist has net {net}, which the cell does not have")
    pairs = {}
    for net in sorted(extracted.nodes):
        for other, value in extracted.couplings(net).items():
            pairs[tuple(sorted((net, other)))] = value
    for (a, b), value in sorted(pairs.items()):
        node_a, node_b = EXTRACTED_NAMES[a], EXTRACTED_NAMES[b]
        if node_a in nodes:
            nodes[node_a].wiring_f += value
        if node_b in nodes:
            nodes[node_b].wiring_f += value
        _add_coupling(coupling, node_a, node_b, value)
    return Capacitances(nodes, coupling, f"extracted netlist {extracted.path}")


# ---------------------------------------------------------------- the cell


@dataclass
class Cell:
    sizing: object
    corner: str
    temp: int
    table: object = None
    extracted: object = None
    extra_f: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.table is None:
            self.table = default_table()
        self.nmos = self.table.model("nmos", self.corner, self.temp)
        self.pmos = self.table.model("pmos", self.corner, self.temp)
        self.devices = {}
        for name, (kind, drain, gate, source) in CONNECTIONS.items():
            if name not in self.sizing.devices:
                raise EquationError(f"the sizing has no device {name}")
            size = self.sizing.devices[name]
            model = self.pmos if kind == "pmos" else self.nmos
            self.devices[name] = (kind, drain, gate, source, model.at(size.w_um, size.l_um), size)
        kind_models = {devices.NMOS_MODEL: self.nmos, devices.PMOS_MODEL: self.pmos}
        self.caps = capacitances(self.devices, kind_models, self.extracted)
        for node, value in self.extra_f.items():
            self.caps.nodes[node].wiring_f += value
            _add_coupling(self.caps.coupling, node, "VSS", value)
        self._matrix, self._drive = self.caps.matrix()
        self._inverse = np.linalg.inv(self._matrix)
        self._index = {node: i for i, node in enumerate(FREE_NODES)}

    # currents into every node at the given voltages, driven nodes included
    def node_currents(self, volts):
        total = dict.fromkeys(FREE_NODES + DRIVEN_NODES, 0.0)
        for kind, drain, gate, source, transistor, _ in self.devices.values():
            bulk = volts["VDD"] if kind == "pmos" else volts["VSS"]
            current = transistor.channel_current(volts[drain], volts[gate], volts[source], bulk)
            total[drain] -= current
            total[source] += current

            # let an off device's drain and source tunnel into its gate, not into each other
            for terminal in (drain, source):
                edge = transistor.edge_current(volts[terminal], volts[gate])
                total[terminal] -= edge
                total[gate] += edge
        for node in FREE_NODES:
            total[node] -= GMIN_S * volts[node]
        return total

    def device_current(self, name, volts):
        kind, drain, gate, source, transistor, _ = self.devices[name]
        bulk = volts["VDD"] if kind == "pmos" else volts["VSS"]
        return float(transistor.current(volts[drain], volts[gate], volts[source], bulk))

    # ---------------------------------------------------------------- DC

    def settle(self, driven, start, span_s=1e-6):
        # integrate to rest from a start, then polish the rest point with a root search
        def rhs(t, v):
            volts = dict(driven)
            volts.update(zip(FREE_NODES, v))
            currents = self.node_currents(volts)
            return self._inverse @ np.array([currents[node] for node in FREE_NODES])

        v0 = np.array([start[node] for node in FREE_NODES])
        run = integrate.solve_ivp(rhs, (0.0, span_s), v0, method="BDF", rtol=1e-6, atol=1e-7)
        if not run.success:
            raise EquationError(f"the cell did not settle at {self.corner} {self.temp} C ({run.message})")
        rest = run.y[:, -1]

        residual = self.residual(driven)
        polish = optimize.root(residual, rest, method="hybr", options={"xtol": 1e-10})
        if polish.success and np.max(np.abs(polish.x - rest)) < 0.05:
            rest = polish.x
        volts = dict(driven)
        volts.update(zip(FREE_NODES, (float(x) for x in rest)))
        return self.relax_internal(volts)

    def relax_internal(self, volts, sweeps=3):
        # settle each stack node by bisection, because between two off devices it moves in milliseconds
        volts = dict(volts)
        for _ in range(sweeps):
            for node in INTERNAL_NODES:
                def kcl(v, node=node):
                    trial = dict(volts)
                    trial[node] = float(v)
                    return self.node_currents(trial)[node]

                low, high = -0.5, VDD + 0.5
                if kcl(low) * kcl(high) > 0:
                    raise EquationError(f"node {node} has no rest point at {self.corner} {self.temp} C")
                volts[node] = optimize.brentq(kcl, low, high, xtol=1e-9)
        return volts

    def residual(self, driven):
        # node currents in uA; a root search that strays past the rails is pulled back by a steep
        # wall instead of evaluating the devices at absurd voltages
        def residual(v):
            inside = np.clip(v, -RAIL_REACH_V, VDD + RAIL_REACH_V)
            volts = dict(driven)
            volts.update(zip(FREE_NODES, inside))
            currents = self.node_currents(volts)
            return np.array([currents[node] for node in FREE_NODES]) * 1e6 + (v - inside) * 1e3

        return residual

    def solve(self, driven, guess):
        # Newton from a nearby solution; None when it does not converge
        residual = self.residual(driven)
        start = np.array([guess[node] for node in FREE_NODES])
        result = optimize.root(residual, start, method="hybr", options={"xtol": 1e-10})
        if not result.success or np.max(np.abs(residual(result.x))) > 1e-6:
            return None
        volts = dict(driven)
        volts.update(zip(FREE_NODES, (float(x) for x in result.x)))
        return volts

    def stored_state(self, value, bitlines=(VDD, VDD), word_line=0.0):
        driven = {"BL": bitlines[0], "BLB": bitlines[1], "WL": word_line, "VDD": VDD, "VSS": 0.0}
        start = dict(STORED[value])
        start.update({"a6": VDD, "a3": VDD, "a0": VDD, "a7": VDD})
        volts = self.settle(driven, start)
        if value == 1 and volts["Q"] - volts["QB"] < 0.9 * VDD or value == 0 and volts["QB"] - volts["Q"] < 0.9 * VDD:
            raise EquationError(
                f"the cell does not hold a stored {value} at {self.corner} {self.temp} C "
                f"(Q = {volts['Q']:.3f} V, QB = {volts['QB']:.3f} V)"
            )
        return volts

    # ---------------------------------------------------------------- transients

    def transient(self, driven_at, start, span_s, injection=None, events=None, max_step=None, t0=0.0):
        index = self._index
        drive_names = DRIVEN_NODES

        def rhs(t, v):
            driven, slopes = driven_at(t)
            volts = dict(driven)
            volts.update(zip(FREE_NODES, v))
            currents = self.node_currents(volts)
            vector = np.array([currents[node] for node in FREE_NODES])
            vector += self._drive @ np.array([slopes.get(name, 0.0) for name in drive_names])
            if injection is not None:
                node, current = injection
                vector[index[node]] += current(t)
            return self._inverse @ vector

        v0 = np.array([start[node] for node in FREE_NODES])
        options = {"method": "BDF", "rtol": 1e-5, "atol": 1e-6, "dense_output": True, "events": events}
        if max_step is not None:
            options["max_step"] = max_step
        run = integrate.solve_ivp(rhs, (t0, span_s), v0, **options)
        if run.status == -1:
            raise EquationError(f"the transient failed at {self.corner} {self.temp} C ({run.message})")
        return run


def _ramp(t, start, edge, low, high):
    if t <= start:
        return low, 0.0
    if t >= start + edge:
        return high, 0.0
    return low + (high - low) * (t - start) / edge, (high - low) / edge


# ---------------------------------------------------------------- ratios


def _wl(device):
    return device.w_um / device.l_um


def _series_wl(*devices_in_series):
    return 1.0 / sum(1.0 / _wl(d) for d in devices_in_series)


def ratios(sizing):
    d = sizing.devices
    return {
        "read_ratio": _wl(d["N1"]) / _wl(d["N4"]),
        "read_ratio_q": _wl(d["N2"]) / _wl(d["N5"]),
        "write_ratio": _series_wl(d["P6"], d["P4"]) / _wl(d["N5"]),
        "write_ratio_qb": _series_wl(d["P3"], d["P2"]) / _wl(d["N4"]),
    }


def _scaled(sizing, names, factor):
    widths = dict(sizing.devices)
    for name in names:
        widths[name] = Device(w_um=sizing.devices[name].w_um * factor, l_um=sizing.devices[name].l_um)
    return Sizing(sizing.kit, sizing.cell, MappingProxyType(widths))


def _first_change(figure, narrowest, widest, limit, meets_first, grid, steps):
    # walk a log grid of width factors to where meeting the limit changes, then bisect there
    factors = np.geomspace(narrowest, widest, grid)
    previous = None
    for factor in factors:
        meets = figure(factor) >= limit
        if meets != meets_first:
            if previous is None:
                return None, meets
            low, high = previous, factor
            for _ in range(steps):
                middle = math.sqrt(low * high)
                if (figure(middle) >= limit) == meets_first:
                    low = middle
                else:
                    high = middle
            return (high if not meets_first else low), meets
        previous = factor
    return math.inf, None


def read_snm_or_miss(sizing, corner, temp, table=None):
    # count a read butterfly with a third stable state as a miss, since the snm bench prints no figure for it
    try:
        return snm_mv(Cell(sizing, corner, temp, table), read=True)
    except MeasureError as error:
        match = CROSSINGS.search(str(error))
        if match and int(match.group(1)) >= 4:
            return -math.inf
        raise


def least_read_ratio(sizing, corner, temp, limit_mv, table=None, grid=12, steps=8):
    # widen the pull-downs N1 and N2 from the least width until read SNM meets its limit
    names = ("N1", "N2")
    narrowest = devices.MIN_WIDTH_UM / min(sizing.devices[n].w_um for n in names)
    widest = 20.0 / max(sizing.devices[n].w_um for n in names)

    def read_snm(factor):
        return read_snm_or_miss(_scaled(sizing, names, factor), corner, temp, table)

    factor, _ = _first_change(read_snm, narrowest, widest, limit_mv, False, grid, steps)
    if factor is None:
        factor = narrowest
    if math.isinf(factor):
        return math.inf
    return ratios(_scaled(sizing, names, factor))["read_ratio"]


def greatest_write_ratio(sizing, corner, temp, limit_mv, table=None, grid=12, steps=8):
    # widen the pull-up stacks from the least width until write margin falls below its limit
    names = ("P2", "P3", "P4", "P6")
    narrowest = devices.MIN_WIDTH_UM / min(sizing.devices[n].w_um for n in names)
    widest = 20.0 / max(sizing.devices[n].w_um for n in names)

    def margin(factor):
        return write_margin_mv(Cell(_scaled(sizing, names, factor), corner, temp, table))

    factor, _ = _first_change(margin, narrowest, widest, limit_mv, True, grid, steps)
    if factor is None:
        return 0.0
    if math.isinf(factor):
        factor = widest
    return ratios(_scaled(sizing, names, factor))["write_ratio"]


# ---------------------------------------------------------------- SNM


def _bisect(function, low, high, iterations=44):
    # bisect many monotonic equations at once; the root must lie between low and high
    low, high = np.broadcast_arrays(np.asarray(low, dtype=float), np.asarray(high, dtype=float))
    low, high = low.copy(), high.copy()
    at_low = function(low)
    if np.any(at_low * function(high) > 0):
        raise EquationError("a node equation has no root in its search range")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        at_middle = function(middle)
        same = at_middle * at_low > 0
        low = np.where(same, middle, low)
        at_low = np.where(same, at_middle, at_low)
        high = np.where(same, high, middle)
    return 0.5 * (low + high)


def _stack_into(cell, top, bottom, v_out, gate_top, gate_bottom):
    # solve the node between two series pMOS and return the current the stack drives into its output
    t_top, t_bottom = cell.devices[top][4], cell.devices[bottom][4]
    v_out = np.asarray(v_out, dtype=float)

    def into_middle(v_mid):
        return -t_top.channel_current(v_mid, gate_top, VDD, VDD) + t_bottom.channel_current(v_out, gate_bottom, v_mid, VDD)

    v_mid = _bisect(into_middle, np.minimum(v_out, 0.0) - 0.5, np.full_like(v_out, VDD + 0.5))
    return -t_bottom.channel_current(v_out, gate_bottom, v_mid, VDD)


def _half_output(cell, half, x, word_line, bitline):
    # first half: Q and S1 forced to x, QB read; second half: QB and S0 forced to x, Q read
    if half == 1:
        access, pull_down, top, bottom = "N4", "N1", "P3", "P2"
    else:
        access, pull_down, top, bottom = "N5", "N2", "P6", "P4"
    t_access, t_down = cell.devices[access][4], cell.devices[pull_down][4]
    x = np.asarray(x, dtype=float)

    def kcl(v):
        into = _stack_into(cell, top, bottom, v, x, x)
        into = into - t_access.channel_current(v, word_line, bitline, 0.0)
        into = into - t_down.channel_current(v, x, 0.0, 0.0)
        return into - GMIN_S * v

    return _bisect(kcl, np.full_like(x, -0.3), np.full_like(x, VDD + 0.3))


def butterfly(cell, read, points=121):
    word_line = VDD if read else 0.0
    sweep = np.linspace(0.0, VDD, points)
    first = _half_output(cell, 1, sweep, word_line, VDD)
    second = _half_output(cell, 2, sweep, word_line, VDD)
    return (sweep, first), (second, sweep)


def snm_mv(cell, read):
    curve_a, curve_b = butterfly(cell, read)
    result = largest_square(curve_a, curve_b)
    return 1000.0 * result.snm_v


# ---------------------------------------------------------------- write margin


def write_margin_mv(cell, step_v=0.05, refinements=6):
    # sweep BL down with WL and BLB high, following the stored 1 until it is lost
    def driven(bitline):
        return {"BL": bitline, "BLB": VDD, "WL": VDD, "VDD": VDD, "VSS": 0.0}

    def holds(bitline, guess):
        volts = cell.solve(driven(bitline), guess)
        if volts is None or volts["Q"] <= volts["QB"]:
            return False, guess
        return True, volts

    start = cell.stored_state(1)
    good = cell.settle(driven(VDD), start)
    if good["Q"] <= good["QB"]:
        raise EquationError(f"the cell flips with BL at VDD at {cell.corner} {cell.temp} C")
    good_bitline = VDD
    steps = int(round(VDD / step_v))
    for k in range(1, steps + 1):
        bitline = VDD - k * step_v
        held, volts = holds(bitline, good)
        if held:
            good_bitline, good = bitline, volts
            continue

        # refine between the last held level and the first lost one
        low, high = bitline, good_bitline
        for _ in range(refinements):
            middle = 0.5 * (low + high)
            held, volts = holds(middle, good)
            if held:
                high, good = middle, volts
            else:
                low = middle
        return 1000.0 * 0.5 * (low + high)
    return 0.0


# ---------------------------------------------------------------- write time


@dataclass
class WriteTime:
    value: int
    time_ps: float
    phases_ps: tuple
    undershoot_v: float
    written: bool


# nodes of a write: the rising node, the node whose fall lets the pull-up in, and the node that undershoots
WRITE_ROLES = {
    0: ("QB", "S1", "S0"),
    1: ("Q", "S0", "S1"),
}


def write_time(cell, value):
    rising, tipping, floating = WRITE_ROLES[value]
    start = cell.stored_state(1 - value)
    bitlines = (0.0, VDD) if value == 0 else (VDD, 0.0)

    def driven_at(t):
        word_line, slope = _ramp(t, WL_START_S, WL_EDGE_S, 0.0, VDD)
        driven = {"BL": bitlines[0], "BLB": bitlines[1], "WL": word_line, "VDD": VDD, "VSS": 0.0}
        return driven, {"WL": slope}

    index = cell._index

    def done(t, v):
        return v[index[rising]] - 0.9 * VDD

    done.terminal = True
    done.direction = 1

    # follow the word-line edge in short steps, then let the solver stride
    edge_end = WL_START_S + WL_EDGE_S + 20e-12
    early = cell.transient(driven_at, start, edge_end, events=[done], max_step=2e-12)
    runs = [early]
    if not early.t_events[0].size:
        rest = dict(zip(FREE_NODES, early.y[:, -1]))
        runs.append(cell.transient(driven_at, rest, WRITE_HORIZON_S, events=[done], t0=edge_end))
    run = runs[-1]
    t50 = WL_START_S + WL_EDGE_S / 2
    if not run.t_events[0].size:
        floor = min(float(r.y[index[floating]].min()) for r in runs)
        return WriteTime(value, math.inf, (math.inf, math.inf, math.inf), floor, False)
    t_end = float(run.t_events[0][0])

    # read the phase ends off the trajectory
    times = np.linspace(0.0, t_end, 4001)
    states = np.where(times <= early.t[-1], early.sol(np.minimum(times, early.t[-1])), run.sol(np.maximum(times, run.t[0])))
    tipping_wave = states[index[tipping]]
    threshold_p = abs(cell.pmos.vt_v)

    def first_below(level):
        below = np.nonzero(tipping_wave <= level)[0]
        return float(times[below[0]]) if below.size else t_end

    t_one = max(first_below(0.9 * VDD), t50)
    t_two = max(first_below(VDD - threshold_p), t_one)
    phases = (1e12 * (t_one - t50), 1e12 * (t_two - t_one), 1e12 * (t_end - t_two))
    undershoot = float(states[index[floating]].min())
    return WriteTime(value, 1e12 * (t_end - t50), phases, undershoot, True)


def write_time_sensitivity(sizing, corner, temp, table=None, extracted=None, step_f=SENSITIVITY_F):
    # add 1 fF on each storage node in turn and record the change in each direction
    base = Cell(sizing, corner, temp, table, extracted)
    reference = {value: write_time(base, value).time_ps for value in (0, 1)}
    result = {}
    for node in STORAGE_NODES:
        loaded = Cell(sizing, corner, temp, table, extracted, extra_f={node: step_f})
        for value in (0, 1):
            result[(node, value)] = (write_time(loaded, value).time_ps - reference[value]) / (step_f * 1e15)
    return reference, result


def worst_write(times):
    # the worse of the two directions
    if not times:
        raise EquationError("no write time to pick from")
    return max(times, key=lambda w: w.time_ps)


# ---------------------------------------------------------------- strikes


def strike_current(charge_c, onset_s=STRIKE_ONSET_S):
    peak = charge_c / (TAU_A_S - TAU_B_S)

    def current(t):
        if t <= onset_s:
            return 0.0
        s = t - onset_s
        return peak * (math.exp(-s / TAU_A_S) - math.exp(-s / TAU_B_S))

    return current


def strike(cell, node, charge_c, sense, stored=1):
    start = cell.stored_state(stored)
    driven = {"BL": VDD, "BLB": VDD, "WL": 0.0, "VDD": VDD, "VSS": 0.0}
    current = strike_current(charge_c)

    def injected(t):
        return sense * current(t)

    run = cell.transient(lambda t: (driven, {}), start, STRIKE_ONSET_S + STRIKE_WINDOW_S, injection=(node, injected), max_step=10e-12)
    index = cell._index
    q_end, qb_end = run.y[index["Q"], -1], run.y[index["QB"], -1]
    if abs(q_end - qb_end) < 0.5 * VDD:
        raise EquationError(
            f"strike of {charge_c * 1e15:.1f} fC on {node} at {cell.corner} {cell.temp} C is undecided at the window's end "
            f"(Q = {q_end:.3f} V, QB = {qb_end:.3f} V)"
        )
    flipped = (q_end < qb_end) if stored == 1 else (q_end > qb_end)
    return flipped, run, start


@dataclass
class CriticalCharge:
    node: str
    charge_fc: float
    flipped: bool
    note: str


def critical_charge(cell, node=WEAKEST_NODE, stored=WEAKEST_STORED, bound_c=QCRIT_BOUND_C, steps=QCRIT_STEPS):
    # the strike pushes the node away from its stored level
    sense = +1 if STORED[stored][node] < VDD / 2 else -1
    flipped, _, _ = strike(cell, node, bound_c, sense, stored)
    if not flipped:
        return CriticalCharge(node, math.nan, False, f"no flip up to {bound_c * 1e15:.0f} fC")
    low, high = 0.0, bound_c
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if strike(cell, node, middle, sense, stored)[0]:
            high = middle
        else:
            low = middle
    return CriticalCharge(node, 1e15 * 0.5 * (low + high), True, f"bisected in {steps} steps")


def peak_excursions(cell, charge_c=STRIKE_CHARGE_C):
    # strike Q, S0 and S1 in turn and record how far the struck node and the blocking node move
    # towards the upset: up for a node that stores 0, down for one that stores 1
    result = {}
    index = cell._index
    for node, (sense, blocking) in STRIKES.items():
        flipped, run, start = strike(cell, node, charge_c, sense, 1)
        excursion = {}
        for name in (node, blocking):
            towards = 1.0 if STORED[1][name] < VDD / 2 else -1.0
            wave = run.sol(np.linspace(run.t[0], run.t[-1], 4001))[index[name]]
            excursion[name] = 1000.0 * max(0.0, float(np.max(towards * (wave - start[name]))))
        result[node] = {"flipped": flipped, "struck_mv": excursion[node], "blocking": blocking, "blocking_mv": excursion[blocking]}
    return result


def weakest_candidate(cell):
    # bisect both candidates and take the lesser, by the rule of weakest_node (Q with a stored 0 on a tie, as the bench)
    results = {node: (critical_charge(cell, node=node, stored=stored), stored) for node, stored in CANDIDATES}
    if not any(result.flipped for result, _ in results.values()):
        return results[CANDIDATES[0][0]]
    return results[weakest_node({node: result.charge_fc for node, (result, _) in results.items()})]


def weakest_node(critical):
    # pick the least critical charge; a node with no flip up to the bound can never be the weakest
    flipping = {node: q for node, q in critical.items() if q is not None and not math.isnan(q)}
    if not flipping:
        raise EquationError("no node flips up to the bound, so there is no weakest node")
    return min(flipping, key=lambda node: (flipping[node], node))


# ---------------------------------------------------------------- leakage


@dataclass
class Leakage:
    total_pa: float
    channel_pa: float
    gate_pa: float
    by_supply_pa: dict
    stack_factor: float


def leakage(cell, stored=1):
    volts = cell.stored_state(stored)
    into = cell.node_currents(volts)
    supplies = {name: -into[name] for name in ("VDD", "BL", "BLB")}

    # count gate tunnelling of the devices that are on, as extracted devices (pre_layout=0) on an extracted
    # cell, because their shorter gate overlap draws up to a third less than a schematic device's
    extracted = cell.extracted is not None
    gate = 0.0
    for kind, drain, gate_node, source, transistor, _ in cell.devices.values():
        overdrive = volts[gate_node] - volts[source] if kind == "nmos" else volts[source] - volts[gate_node]
        if overdrive > VDD / 2:
            gate += transistor.on_gate_current_a(extracted)
    channel = sum(supplies.values())

    # compare one off pull-up stack with its lower device alone
    top, bottom = ("P3", "P2") if stored == 1 else ("P6", "P4")
    alone = -cell.devices[bottom][4].channel_current(0.0, VDD, VDD, VDD)
    stacked = float(_stack_into(cell, top, bottom, 0.0, VDD, VDD))
    factor = alone / stacked if stacked > 0 else math.inf
    return Leakage(
        1e12 * (channel + gate),
        1e12 * channel,
        1e12 * gate,
        {name: 1e12 * value for name, value in supplies.items()},
        factor,
    )
