"""Sizing file loader"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType

from sizer import devices
from sizer.topology import CONNECTIONS, STRONGARM_CONNECTIONS

CELL = "rsp14t"
CELL_CONNECTIONS = {CELL: CONNECTIONS, "strongarm": STRONGARM_CONNECTIONS}
TOP_KEYS = ("kit", "cell", "devices")
DEVICE_KEYS = ("w_um", "l_um")
GRID_TOLERANCE = 1e-6


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Sizing:
    kit: str
    cell: str
    devices: dict


def _check_value(path, name, key, value):
    # refuse booleans, which TOML readers hand back as integers
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{path}: device {name}: {key} = {value!r} is not a number")

    if key == "w_um" and value < devices.MIN_WIDTH_UM:
        raise SizingError(
            f"{path}: device {name}: width {value} um is under the kit minimum of {devices.MIN_WIDTH_UM} um"
        )
    if key == "l_um" and value < devices.MIN_LENGTH_UM:
        raise SizingError(
            f"{path}: device {name}: length {value} um is under the kit minimum of {devices.MIN_LENGTH_UM} um"
        )

    steps = value / devices.GRID_UM
    if abs(steps - round(steps)) > GRID_TOLERANCE:
        raise SizingError(f"{path}: device {name}: {key} = {value} um is off the {devices.GRID_UM} um grid")

    return float(value)


def load_sizing(path, cell=CELL):
    path = Path(path)
    if cell not in CELL_CONNECTIONS:
        raise SizingError(f"{path}: no connection table for cell {cell!r}")
    connections = CELL_CONNECTIONS[cell]

    # read and parse the file
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read the sizing file ({error.strerror})") from error
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from error

    # check the top-level keys
    for key in TOP_KEYS:
        if key not in table:
            raise SizingError(f"{path}: missing top-level key '{key}'")
    for key in table:
        if key not in TOP_KEYS:
            raise SizingError(f"{path}: unknown top-level key '{key}'")
    if table["kit"] != devices.KIT:
        raise SizingError(f"{path}: kit is {table['kit']!r}, expected {devices.KIT!r}")
    if table["cell"] != cell:
        raise SizingError(f"{path}: cell is {table['cell']!r}, expected {cell!r}")
    if not isinstance(table["devices"], dict):
        raise SizingError(f"{path}: 'devices' must be a table")

    # check the device names against the connection table
    for name in connections:
        if name not in table["devices"]:
            raise SizingError(f"{path}: device {name} is missing")
    for name in table["devices"]:
        if name not in connections:
            raise SizingError(f"{path}: device {name} is unknown to the {cell} cell")

    # check each device's width and length
    sized = {}
    for name in connections:
        entry = table["devices"][name]
        if not isinstance(entry, dict):
            raise SizingError(f"{path}: device {name}: expected a table with w_um and l_um")
        for key in entry:
            if key not in DEVICE_KEYS:
                raise SizingError(f"{path}: device {name}: unknown key '{key}'")
        for key in DEVICE_KEYS:
            if key not in entry:
                raise SizingError(f"{path}: device {name}: missing key '{key}'")
        sized[name] = Device(
            w_um=_check_value(path, name, "w_um", entry["w_um"]),
            l_um=_check_value(path, name, "l_um", entry["l_um"]),
        )

    return Sizing(kit=table["kit"], cell=table["cell"], devices=MappingProxyType(sized))
