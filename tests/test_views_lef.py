"""LEF abstracts of the RSP-14T cell and its tile"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sizer.topology import PORTS, TILE_PORTS

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "views" / "lef.tcl"
SIZING = ROOT / "sizing" / "rsp14t.toml"
CASES = ROOT / "tests" / "cases" / "views"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"

# the metal of each port, as the layout generator draws its pin
PIN_LAYERS = {"BL": "Metal2", "BLB": "Metal2", "WL": "Metal3", "VDD": "Metal1", "VSS": "Metal1"}
TILE_PIN_LAYERS = {"BL0": "Metal2", "BLB0": "Metal2", "BL1": "Metal2", "BLB1": "Metal2",
                   "WL0": "Metal3", "WL1": "Metal3", "VDD": "Metal1", "VSS": "Metal1"}
STORAGE_NODES = ("Q", "QB", "S0", "S1")

CELL_SIZE = (6.99, 10.575)
TILE_SIZE = (13.98, 21.15)
SIZE_TOLERANCE = 1e-6

# a date line, in case a later Magic writes one
DATE_LINE = re.compile(r"^\s*#.*\b(19|20)\d\d\b")


class LefError(ValueError):
    pass


def read_lef(path):
    """Class, size, pins with their layers and the obstruction layers of the one macro in a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path} is missing")
    macro = {"name": None, "class": None, "size": None, "pins": {}, "obs": set()}
    blocks = []
    layer = None
    ended = False

    # Magic writes one statement a line, so a line is read as a statement
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path.name} line {number}"
        if ended:
            raise LefError(f"{where}: text after END LIBRARY")
        keyword = words[0]
        inside = blocks[-1][0] if blocks else None

        # open and close the blocks
        if keyword in ("MACRO", "PIN") and len(words) == 2:
            if keyword == "MACRO" and (blocks or macro["name"] is not None):
                raise LefError(f"{where}: a second macro {words[1]}")
            if keyword == "PIN" and inside != "MACRO":
                raise LefError(f"{where}: PIN outside the macro")
            if keyword == "PIN":
                macro["pins"][words[1]] = set()
            else:
                macro["name"] = words[1]
            blocks.append((keyword, words[1]))
        elif keyword in ("PORT", "OBS") and len(words) == 1:
            blocks.append((keyword, None))
            layer = None
        elif words == ["END", "LIBRARY"]:
            if blocks:
                raise LefError(f"{where}: END LIBRARY inside {inside}")
            ended = True
        elif keyword == "END" and len(words) <= 2:
            if not blocks or blocks[-1][1] != (words[1] if len(words) == 2 else None):
                raise LefError(f"{where}: {line.strip()} closes no open block")
            blocks.pop()

        # read the statements that the check needs
        elif words[-1] != ";":
            raise LefError(f"{where}: unread statement {line.strip()}")
        elif keyword == "CLASS" and inside == "MACRO":
            macro["class"] = words[1]
        elif keyword == "SIZE" and inside == "MACRO":
            if len(words) != 5 or words[2] != "BY":
                raise LefError(f"{where}: unread statement {line.strip()}")
            macro["size"] = (float(words[1]), float(words[3]))
        elif keyword == "LAYER":
            layer = words[1]
        elif keyword == "RECT":
            if inside not in ("PORT", "OBS") or layer is None or len(words) != 6:
                raise LefError(f"{where}: unread statement {line.strip()}")
            if inside == "PORT":
                macro["pins"][blocks[-2][1]].add(layer)
            else:
                macro["obs"].add(layer)

    if not ended:
        raise LefError(f"{path} is cut off")
    if macro["name"] is None or macro["class"] is None or macro["size"] is None:
        raise LefError(f"{path} has no macro with a CLASS and a SIZE")
    return macro


def check_abstract(macro, name, pin_layers, size):
    """Refuse a LEF macro that differs from the drawn cell in name, class, size, pins or obstruction."""
    if macro["name"] != name:
        raise LefError(f"macro {macro['name']} is not {name}")
    if macro["class"] != "BLOCK":
        raise LefError(f"class {macro['class']} is not BLOCK")
    for drawn, written in zip(size, macro["size"]):
        if abs(drawn - written) > SIZE_TOLERANCE:
            raise LefError(f"size {macro['size'][0]} by {macro['size'][1]} is not {size[0]} by {size[1]}")
    extra = sorted(set(macro["pins"]) - set(pin_layers))
    missing = sorted(set(pin_layers) - set(macro["pins"]))
    if extra or missing:
        raise LefError(f"pins not ports: {' '.join(extra) or 'none'}; ports without a pin: {' '.join(missing) or 'none'}")
    for pin, layers in macro["pins"].items():
        if layers != {pin_layers[pin]}:
            raise LefError(f"pin {pin} on {' '.join(sorted(layers)) or 'no layer'}, not {pin_layers[pin]}")
    if "Metal1" not in macro["obs"]:
        raise LefError("no obstruction on Metal1 over the inner wiring")


def check_cell(path):
    check_abstract(read_lef(path), "rsp14t", PIN_LAYERS, CELL_SIZE)


def variant(tmp_path, *changes):
    """The committed cell abstract with pieces of text replaced, each found once."""
    text = (ROOT / "views" / "rsp14t.lef").read_text()
    for old, new in zip(changes[::2], changes[1::2]):
        assert text.count(old) == 1, f"{old!r} is not in the committed LEF once"
        text = text.replace(old, new)
    path = tmp_path / "variant.lef"
    path.write_text(text)
    return path


def run_script(tmp_path, gds, cell, ports, out):
    assert shutil.which("magic"), "magic is not on the PATH"
    assert MAGICRC.is_file(), f"no Magic rc file at {MAGICRC}"
    env = dict(os.environ, LEF_GDS=str(gds), LEF_CELL=cell, LEF_PORTS=" ".join(ports), LEF_OUT=str(out))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(SCRIPT)],
                          cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120)


def draw(tmp_path, module, cell):
    gds = tmp_path / f"{cell}.gds"
    args = [sys.executable, "-m", module, "--sizing", str(SIZING), "--out", str(gds)]
    if module == "sizer.layout.tile":
        args += ["--cell", cell]
    subprocess.run(args, cwd=ROOT, check=True, capture_output=True, text=True, timeout=120)
    return gds


def without_dates(text):
    return [line for line in text.splitlines() if not DATE_LINE.match(line)]


def test_pin_layers_cover_ports():
    assert tuple(PIN_LAYERS) == PORTS
    assert tuple(TILE_PIN_LAYERS) == TILE_PORTS


def test_committed_cell_lef():
    macro = read_lef(ROOT / "views" / "rsp14t.lef")
    print(f"rsp14t: {macro['class']}, {macro['size']}, pins {sorted(macro['pins'])}, OBS {sorted(macro['obs'])}")
    check_abstract(macro, "rsp14t", PIN_LAYERS, CELL_SIZE)
    assert not set(STORAGE_NODES) & set(macro["pins"])


def test_committed_tile_lef():
    macro = read_lef(ROOT / "views" / "rsp14t_tile.lef")
    print(f"rsp14t_tile: {macro['class']}, {macro['size']}, pins {sorted(macro['pins'])}")
    check_abstract(macro, "rsp14t_tile", TILE_PIN_LAYERS, TILE_SIZE)


def test_generated_note_first():
    for name in ("rsp14t", "rsp14t_tile"):
        first = (ROOT / "views" / f"{name}.lef").read_text().splitlines()[0]
        assert first.startswith("# Generated by views/lef.tcl"), first


def test_storage_node_pin_refused():
    with pytest.raises(LefError, match="pins not ports: Q;"):
        check_cell(CASES / "rsp14t_storage_pin.lef")


def test_truncated_refused():
    # the file stops inside the USE statement of VDD
    with pytest.raises(LefError, match="unread statement USE"):
        check_cell(CASES / "rsp14t_truncated.lef")


def test_cut_between_lines_refused(tmp_path):
    text = (ROOT / "views" / "rsp14t.lef").read_text()
    path = tmp_path / "cut.lef"
    path.write_text(text[:text.index("END rsp14t")])
    with pytest.raises(LefError, match="cut off"):
        check_cell(path)


def test_missing_refused(tmp_path):
    with pytest.raises(LefError, match="missing"):
        check_cell(tmp_path / "rsp14t.lef")


def test_unread_statement_refused(tmp_path):
    with pytest.raises(LefError, match="unread"):
        check_cell(variant(tmp_path, "SIZE 6.990 BY 10.575 ;", "SIZE 6.990 10.575 ;"))


def test_missing_semicolon_refused(tmp_path):
    with pytest.raises(LefError):
        check_cell(variant(tmp_path, "CLASS BLOCK ;", "CLASS BLOCK"))


def test_size_just_off_refused(tmp_path):
    # one 5 nm grid step wider, then one step taller
    with pytest.raises(LefError, match="size"):
        check_cell(variant(tmp_path, "SIZE 6.990 BY", "SIZE 6.995 BY"))
    with pytest.raises(LefError, match="size"):
        check_cell(variant(tmp_path, "BY 10.575 ;", "BY 10.580 ;"))


def test_other_class_refused(tmp_path):
    with pytest.raises(LefError, match="class CORE"):
        check_cell(variant(tmp_path, "CLASS BLOCK ;", "CLASS CORE ;"))


def test_pin_on_other_metal_refused(tmp_path):
    # WL is the only Metal3 pin
    with pytest.raises(LefError, match="pin WL on Metal2"):
        check_cell(variant(tmp_path, "LAYER Metal3 ;\n        RECT 0.000 0.525", "LAYER Metal2 ;\n        RECT 0.000 0.525"))


def test_missing_pin_refused(tmp_path):
    with pytest.raises(LefError, match="ports without a pin: VSS"):
        check_cell(variant(tmp_path, "PIN VSS", "PIN VSSX", "END VSS", "END VSSX"))


def test_missing_obstruction_refused(tmp_path):
    with pytest.raises(LefError, match="no obstruction"):
        check_cell(variant(tmp_path, "LAYER Metal1 ;\n        RECT 0.150 0.480", "LAYER GatPoly ;\n        RECT 0.150 0.480"))


def test_rebuilt_cell_equals_committed(tmp_path):
    gds = draw(tmp_path, "sizer.layout.rsp14t", "rsp14t")
    out = tmp_path / "rsp14t.lef"
    print(f"writing {out} from {gds}")
    result = run_script(tmp_path, gds, "rsp14t", PORTS, out)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert without_dates(out.read_text()) == without_dates((ROOT / "views" / "rsp14t.lef").read_text()), \
        "views/rsp14t.lef is stale: run make lef"


def test_rebuilt_tile_equals_committed(tmp_path):
    gds = draw(tmp_path, "sizer.layout.tile", "rsp14t_tile")
    out = tmp_path / "rsp14t_tile.lef"
    print(f"writing {out} from {gds}")
    result = run_script(tmp_path, gds, "rsp14t_tile", TILE_PORTS, out)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert without_dates(out.read_text()) == without_dates((ROOT / "views" / "rsp14t_tile.lef").read_text()), \
        "views/rsp14t_tile.lef is stale: run make lef"


def test_script_refuses_unlabelled_port(tmp_path):
    gds = draw(tmp_path, "sizer.layout.rsp14t", "rsp14t")
    out = tmp_path / "rsp14t.lef"
    result = run_script(tmp_path, gds, "rsp14t", PORTS + ("CLK",), out)
    assert result.returncode != 0
    assert "no label CLK on metal" in result.stderr
    assert not out.exists()


def test_script_refuses_missing_gds(tmp_path):
    out = tmp_path / "rsp14t.lef"
    result = run_script(tmp_path, tmp_path / "absent.gds", "rsp14t", PORTS, out)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not out.exists()
