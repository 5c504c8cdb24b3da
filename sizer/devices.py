"""Kit limits and the fitted device model"""

import functools
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
NMOS_MODEL = "sg13_lv_nmos"
PMOS_MODEL = "sg13_lv_pmos"

MIN_WIDTH_UM = 0.15
MIN_LENGTH_UM = 0.13
GRID_UM = 0.005

TABLE_PATH = Path(__file__).with_name("device_table.toml")
KINDS = ("nmos", "pmos")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
VDD = 1.2

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
SIZE_TOLERANCE_UM = 1e-9
CHARGE_ITERATIONS = 3
DIBL_BODY_POWER = 0.6
SLOPE_BODY_POWER = 0.7

# fitted constants of one geometry, in the order the channel model takes them
GEOMETRY_KEYS = (
    "vt_v",
    "k",
    "alpha",
    "slope_mv_per_decade",
    "dibl_onset_mv_per_v",
    "body",
    "clm_per_v",
    "vdsat_factor",
    "knee",
    "vdsat_floor",
    "dibl_saturation_v",
    "vdsat_power",
)
POSITIVE_GEOMETRY_KEYS = (
    "k",
    "alpha",
    "slope_mv_per_decade",
    "vdsat_factor",
    "knee",
    "vdsat_floor",
    "dibl_saturation_v",
    "vdsat_power",
)
SECTION_KEYS = (
    "vt_v",
    "k",
    "alpha",
    "slope_mv_per_decade",
    "off_current_a_per_um",
    "channel_off_current_a_per_um",
    "dibl_mv_per_v",
    "body",
    "cox_ff_per_um2",
    "overlap_ff_per_um",
    "off_overlap_ff_per_um",
    "junction_ff_per_um2",
    "junction_ff_per_um",
    "gate_leakage_a_per_um2",
    "edge_leakage_a_per_um",
    "edge_leakage_v",
)
SWEEP_KEYS = (
    "widths_um",
    "lengths_um",
    "body_phi_v",
    "gate_leakage_lengths_um",
    "on_gate_pre_layout",
    "on_gate_widths_um",
    "on_gate_lengths_um",
)
PELGROM_KEYS = ("a_vt_mv_um", "a_beta_pct_um", "vt_floor_mv", "beta_floor_pct")


class DeviceTableError(ValueError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def _root_above(value, smoothing=0.05):
    # keep the square root of the body term smooth and real under forward bias
    return np.sqrt(0.5 * (value + np.sqrt(value * value + 4 * smoothing * smoothing)))


def log_inversion_charge(drive):
    """Log of the normalised inversion charge q, where 2q + ln q = drive."""
    # solve x + ln x = drive + ln 2 for x = 2q in the log domain, from a start that holds at both ends
    target = np.maximum(drive, -600.0) + math.log(2.0)
    log_x = np.log(np.logaddexp(0.0, target))
    for _ in range(CHARGE_ITERATIONS):
        x = np.exp(log_x)
        log_x = log_x - (x + log_x - target) / (x + 1)
    return log_x - math.log(2.0)


def log_channel_current(params, vgs, vds, vsb, thermal_v, phi):
    """Log of channel current per square over Vds, nMOS sense, Vds >= 0."""
    vt0, k, alpha, slope, dibl, body, clm, vdsat_factor, knee, vdsat_floor, dibl_v, vdsat_power = params

    # shift the threshold with body bias and drain bias, with DIBL growing under body bias
    root = _root_above(phi + vsb)
    depletion = root / _root_above(phi)
    drain_shift = dibl * 1e-3 * vds / (1 + vds / dibl_v) * depletion**DIBL_BODY_POWER
    vt = vt0 + body * (root - _root_above(phi)) - drain_shift

    # weaken the subthreshold slope factor's depletion term as the body bias grows, more gently than
    # the square-root law, because the kit's slope falls only about 2 mV/decade from Vsb = 0 to 0.6 V
    ideality = 1 + (slope / (1000 * thermal_v * math.log(10)) - 1) / depletion**SLOPE_BODY_POWER

    # join subthreshold and strong inversion through the inversion charge, current q^2 + q with 2q + ln q = 2 Vov / width,
    # because a softplus of the overdrive falls about 20 % short of the kit near threshold
    width = ideality * alpha * thermal_v
    log_charge = log_inversion_charge(2 * (vgs - vt) / width)
    charge = np.exp(log_charge)
    log_overdrive = np.log(width) + 0.5 * (log_charge + np.log1p(charge))

    # modulate the channel length in inversion only, since the subthreshold current barely rises with Vds past DIBL
    inversion = charge / (1 + charge)

    # saturate smoothly at the saturation voltage, a power of the overdrive
    vdsat = vdsat_factor * np.exp(vdsat_power * log_overdrive) + vdsat_floor * thermal_v
    log_shape = -np.log1p((vds / vdsat) ** knee) / knee

    return (
        math.log(k)
        + alpha * log_overdrive
        + np.log1p(clm * vds * inversion)
        + log_shape
        - np.log(vdsat)
    )


@dataclass(frozen=True)
class Pelgrom:
    a_vt_mv_um: float
    a_beta_pct_um: float
    vt_floor_mv: float
    beta_floor_pct: float

    def sigma_vt_mv(self, w_um, l_um):
        return math.sqrt(self.a_vt_mv_um**2 / (w_um * l_um) + self.vt_floor_mv**2)

    def sigma_beta_pct(self, w_um, l_um):
        return math.sqrt(self.a_beta_pct_um**2 / (w_um * l_um) + self.beta_floor_pct**2)


def _bracket(points, value):
    # linear weights of a value between sorted points, clamped at both ends
    if value <= points[0]:
        return [(0, 1.0)]
    if value >= points[-1]:
        return [(len(points) - 1, 1.0)]
    upper = int(np.searchsorted(points, value))
    lower = upper - 1
    share = (value - points[lower]) / (points[upper] - points[lower])
    pairs = [(lower, 1.0 - share), (upper, share)]
    return [(index, weight) for index, weight in pairs if weight > 0]


class DeviceModel:
    def __init__(self, kind, corner, temp, section, sweep):
        self.kind = kind
        self.corner = corner
        self.temp = temp
        for key in SECTION_KEYS:
            setattr(self, key, section[key])
        self.gate_leakage_by_length_a_per_um2 = tuple(section["gate_leakage_by_length_a_per_um2"])
        self.gate_leakage_lengths_um = tuple(sweep["gate_leakage_lengths_um"])
        self.on_gate_current_pa_per_um2 = tuple(section["on_gate_current_pa_per_um2"])
        self.on_gate_pre_layout = tuple(int(layout) for layout in sweep["on_gate_pre_layout"])
        self.on_gate_widths_um = tuple(sweep["on_gate_widths_um"])
        self.on_gate_lengths_um = tuple(sweep["on_gate_lengths_um"])
        self.widths_um = tuple(sweep["widths_um"])
        self.lengths_um = tuple(sweep["lengths_um"])
        self.phi = sweep["body_phi_v"]
        self.thermal_v = thermal_voltage(temp)
        geometry = section["geometry"]
        self.geometry = {key: tuple(geometry[key]) for key in GEOMETRY_KEYS}

    def __repr__(self):
        return f"DeviceModel({self.kind}, {self.corner}, {self.temp} C)"

    def geometry_params(self, index):
        return tuple(self.geometry[key][index] for key in GEOMETRY_KEYS)

    def at(self, w_um, l_um):
        for name, value, least in (("width", w_um, MIN_WIDTH_UM), ("length", l_um, MIN_LENGTH_UM)):
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ValueError(f"{self.kind} {name} {value!r} is not a number")
            if not math.isfinite(value) or value < least - SIZE_TOLERANCE_UM:
                raise ValueError(f"{self.kind} {name} {value} um is under the kit minimum of {least} um")
        return Transistor(self, float(w_um), float(l_um))


class Transistor:
    def __init__(self, model, w_um, l_um):
        self.model = model
        self.w_um = w_um
        self.l_um = l_um

        # weigh the swept geometries bilinearly in 1/W and 1/L, on log current per um of width
        inverse_widths = [1 / w for w in reversed(model.widths_um)]
        inverse_lengths = [1 / l for l in reversed(model.lengths_um)]
        count_w = len(model.widths_um)
        count_l = len(model.lengths_um)
        self.blend = []
        log_per_width = 0.0
        for index_w, weight_w in _bracket(inverse_widths, 1 / w_um):
            for index_l, weight_l in _bracket(inverse_lengths, 1 / l_um):
                row = count_w - 1 - index_w
                column = count_l - 1 - index_l
                weight = weight_w * weight_l
                self.blend.append((model.geometry_params(row * count_l + column), weight))
                log_per_width -= weight * math.log(model.lengths_um[column])

        # scale past the longest swept length as squares
        longest = min(max(l_um, model.lengths_um[0]), model.lengths_um[-1])
        self.log_scale = math.log(w_um) + log_per_width + math.log(longest / l_um)

        self.overlap_capacitance_f = w_um * model.overlap_ff_per_um * 1e-15
        self.off_overlap_capacitance_f = w_um * model.off_overlap_ff_per_um * 1e-15
        self.gate_capacitance_f = w_um * l_um * model.cox_ff_per_um2 * 1e-15 + 2 * self.overlap_capacitance_f
        # interpolate gate tunnelling per um2 in 1/L, because short channels leak less per um2 than long ones
        inverse = [1 / l for l in reversed(model.gate_leakage_lengths_um)]
        per_area = list(reversed(model.gate_leakage_by_length_a_per_um2))
        self.gate_leakage_a = w_um * l_um * float(np.interp(1 / l_um, inverse, per_area))
        self._on_gate_current_a = {layout: self._on_gate_current(layout) for layout in model.on_gate_pre_layout}

    def _on_gate_current(self, layout):
        # weigh the swept sizes bilinearly in 1/W and 1/L on current per um2, and scale as W x L past the widest
        # and longest, because the kit's tunnelling per um2 at L = 0.13 um falls steeply under 1 um of width
        model = self.model
        widths, lengths = model.on_gate_widths_um, model.on_gate_lengths_um
        count_w, count_l = len(widths), len(lengths)
        block = model.on_gate_pre_layout.index(layout) * count_w * count_l
        per_area = 0.0
        for index_w, weight_w in _bracket([1 / w for w in reversed(widths)], 1 / self.w_um):
            for index_l, weight_l in _bracket([1 / l for l in reversed(lengths)], 1 / self.l_um):
                row = count_w - 1 - index_w
                column = count_l - 1 - index_l
                per_area += weight_w * weight_l * model.on_gate_current_pa_per_um2[block + row * count_l + column]
        return self.w_um * self.l_um * per_area * 1e-12

    def on_gate_current_a(self, extracted=False):
        """Gate tunnelling of the device held on with drain, source and body at the rail, in A."""
        return self._on_gate_current_a[0 if extracted else 1]

    def __repr__(self):
        return f"Transistor({self.model.kind}, {self.model.corner}, {self.model.temp} C, W={self.w_um} L={self.l_um})"

    def junction_capacitance_f(self, area_um2, perimeter_um):
        model = self.model
        return (area_um2 * model.junction_ff_per_um2 + perimeter_um * model.junction_ff_per_um) * 1e-15

    def current(self, vd, vg, vs, vb):
        """Current into the drain terminal in A, channel and drain-to-gate tunnelling together."""
        return self._current(vd, vg, vs, vb, with_edge=True)

    def channel_current(self, vd, vg, vs, vb):
        """Current from drain to source through the channel alone, in A."""
        return self._current(vd, vg, vs, vb, with_edge=False)

    def edge_current(self, vx, vg):
        """Tunnelling from a drain or source into the gate where that terminal stands above the gate, in A."""
        vx, vg = np.broadcast_arrays(np.asarray(vx, dtype=float), np.asarray(vg, dtype=float))
        model = self.model
        polarity = 1.0 if model.kind == "nmos" else -1.0
        scale = model.edge_leakage_v
        reverse = np.clip(polarity * (vx - vg), 0.0, 40.0 * model.edge_leakage_v)
        result = polarity * self.w_um * model.edge_leakage_a_per_um * np.sinh(reverse / scale) / math.sinh(VDD / scale)
        return result if result.ndim else float(result)

    def _current(self, vd, vg, vs, vb, with_edge):
        vd, vg, vs, vb = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (vd, vg, vs, vb)))
        model = self.model

        # mirror a pMOS into the nMOS sense
        polarity = 1.0 if model.kind == "nmos" else -1.0
        vd, vg, vs, vb = polarity * vd, polarity * vg, polarity * vs, polarity * vb

        # take the lower of drain and source as the source
        forward = vd >= vs
        low = np.where(forward, vs, vd)
        vds = np.abs(vd - vs)
        vgs = vg - low
        vsb = low - vb

        log_per_square = 0.0
        for params, weight in self.blend:
            log_per_square = log_per_square + weight * log_channel_current(
                params, vgs, vds, vsb, model.thermal_v, model.phi
            )
        channel = np.where(forward, 1.0, -1.0) * vds * np.exp(log_per_square + self.log_scale)

        # add tunnelling from the drain into the gate overlap
        edge = 0.0
        if with_edge:
            scale = model.edge_leakage_v
            edge = self.w_um * model.edge_leakage_a_per_um * np.sinh((vd - vg) / scale) / math.sinh(VDD / scale)

        result = polarity * (channel + edge)
        return result if result.ndim else float(result)


class DeviceTable:
    def __init__(self, kit, sweep, sections, pelgroms):
        self.kit = kit
        self.sweep = sweep
        self._sections = sections
        self._pelgroms = pelgroms

    def model(self, kind, corner, temp):
        key = (kind, corner, temp)
        if kind not in KINDS:
            raise DeviceTableError(f"device kind {kind!r} is not one of {', '.join(KINDS)}")
        if corner not in CORNERS:
            raise DeviceTableError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
        if isinstance(temp, bool) or temp not in TEMPERATURES:
            raise DeviceTableError(f"temperature {temp!r} is not one of {TEMPERATURES}")
        return DeviceModel(kind, corner, int(temp), self._sections[key], self.sweep)

    def pelgrom(self, kind):
        if kind not in KINDS:
            raise DeviceTableError(f"device kind {kind!r} is not one of {', '.join(KINDS)}")
        return self._pelgroms[kind]


def _number(path, where, key, value):
    # refuse booleans, which TOML readers hand back as integers
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DeviceTableError(f"{path}: {where}: {key} = {value!r} is not a number")
    return float(value)


def _numbers(path, where, key, values, count=None):
    if not isinstance(values, list) or not values:
        raise DeviceTableError(f"{path}: {where}: {key} is not a list of numbers")
    if count is not None and len(values) != count:
        raise DeviceTableError(f"{path}: {where}: {key} has {len(values)} values, expected {count}")
    return [_number(path, where, key, value) for value in values]


def _table(path, where, parent, key):
    value = parent.get(key)
    if value is None:
        raise DeviceTableError(f"{path}: {where} is missing")
    if not isinstance(value, dict):
        raise DeviceTableError(f"{path}: {where} is not a table")
    return value


def _fields(path, where, table, keys):
    missing = [key for key in keys if key not in table]
    if missing:
        raise DeviceTableError(f"{path}: {where}: missing {', '.join(missing)}")
    return {key: _number(path, where, key, table[key]) for key in keys}


@functools.lru_cache(maxsize=1)
def default_table():
    # load the committed table once for each process
    return load_table()


def load_table(path=TABLE_PATH):
    path = Path(path)

    # read and parse the file
    if not path.is_file():
        raise DeviceTableError(f"{path}: device table not found (make devices writes it)")
    text = path.read_text()
    if not text.strip():
        raise DeviceTableError(f"{path}: device table is empty")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DeviceTableError(f"{path}: not valid TOML: {error}") from None

    # check the kit
    kit = data.get("kit")
    if kit is None:
        raise DeviceTableError(f"{path}: kit is missing")
    if kit != KIT:
        raise DeviceTableError(f"{path}: kit is {kit!r}, expected {KIT!r}")

    # read the swept geometries
    sweep_table = _table(path, "[sweep]", data, "sweep")
    missing = [key for key in SWEEP_KEYS if key not in sweep_table]
    if missing:
        raise DeviceTableError(f"{path}: [sweep]: missing {', '.join(missing)}")
    sweep = {
        "widths_um": _numbers(path, "[sweep]", "widths_um", sweep_table["widths_um"]),
        "lengths_um": _numbers(path, "[sweep]", "lengths_um", sweep_table["lengths_um"]),
        "gate_leakage_lengths_um": _numbers(
            path, "[sweep]", "gate_leakage_lengths_um", sweep_table["gate_leakage_lengths_um"]
        ),
        "body_phi_v": _number(path, "[sweep]", "body_phi_v", sweep_table["body_phi_v"]),
    }
    for key in ("on_gate_pre_layout", "on_gate_widths_um", "on_gate_lengths_um"):
        sweep[key] = _numbers(path, "[sweep]", key, sweep_table[key])
    for key in ("widths_um", "lengths_um", "gate_leakage_lengths_um", "on_gate_widths_um", "on_gate_lengths_um"):
        values = sweep[key]
        if any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
            raise DeviceTableError(f"{path}: [sweep]: {key} must be positive and rising")
    if sorted(sweep["on_gate_pre_layout"]) != [0.0, 1.0]:
        raise DeviceTableError(f"{path}: [sweep]: on_gate_pre_layout must hold 1 and 0 once each")
    geometries = len(sweep["widths_um"]) * len(sweep["lengths_um"])
    on_gate_devices = len(sweep["on_gate_pre_layout"]) * len(sweep["on_gate_widths_um"]) * len(sweep["on_gate_lengths_um"])

    # read every kind, corner and temperature
    sections = {}
    for kind in KINDS:
        kind_table = _table(path, f"[{kind}]", data, kind)
        for corner in CORNERS:
            corner_table = _table(path, f"[{kind}.{corner}]", kind_table, corner)
            for temp in TEMPERATURES:
                where = f'[{kind}.{corner}."{temp}"]'
                section_table = _table(path, where, corner_table, str(temp))
                section = _fields(path, where, section_table, SECTION_KEYS)
                if "gate_leakage_by_length_a_per_um2" not in section_table:
                    raise DeviceTableError(f"{path}: {where}: missing gate_leakage_by_length_a_per_um2")
                section["gate_leakage_by_length_a_per_um2"] = _numbers(
                    path,
                    where,
                    "gate_leakage_by_length_a_per_um2",
                    section_table["gate_leakage_by_length_a_per_um2"],
                    len(sweep["gate_leakage_lengths_um"]),
                )
                if "on_gate_current_pa_per_um2" not in section_table:
                    raise DeviceTableError(f"{path}: {where}: missing on_gate_current_pa_per_um2")
                section["on_gate_current_pa_per_um2"] = _numbers(
                    path, where, "on_gate_current_pa_per_um2", section_table["on_gate_current_pa_per_um2"], on_gate_devices
                )
                if min(section["on_gate_current_pa_per_um2"]) <= 0:
                    raise DeviceTableError(f"{path}: {where}: on_gate_current_pa_per_um2 must be positive")
                geometry_table = _table(path, where[:-1] + ".geometry]", section_table, "geometry")
                missing = [key for key in GEOMETRY_KEYS if key not in geometry_table]
                if missing:
                    raise DeviceTableError(f"{path}: {where[:-1]}.geometry]: missing {', '.join(missing)}")
                section["geometry"] = {
                    key: _numbers(path, where[:-1] + ".geometry]", key, geometry_table[key], geometries)
                    for key in GEOMETRY_KEYS
                }
                for key in POSITIVE_GEOMETRY_KEYS:
                    if min(section["geometry"][key]) <= 0:
                        raise DeviceTableError(f"{path}: {where[:-1]}.geometry]: {key} must be positive")
                if section["edge_leakage_v"] <= 0:
                    raise DeviceTableError(f"{path}: {where}: edge_leakage_v must be positive")
                sections[(kind, corner, temp)] = section

    # read the mismatch coefficients
    pelgrom_table = _table(path, "[pelgrom]", data, "pelgrom")
    pelgroms = {}
    for kind in KINDS:
        where = f"[pelgrom.{kind}]"
        fields = _fields(path, where, _table(path, where, pelgrom_table, kind), PELGROM_KEYS)
        pelgroms[kind] = Pelgrom(**fields)

    return DeviceTable(kit, sweep, sections, pelgroms)
