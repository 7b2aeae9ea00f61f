import csv
import math
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CURRENT = ROOT / "design" / "current"
BOLTZMANN_EV = 8.617333e-5
HEADER = ["path", "layer", "x1_um", "y1_um", "x2_um", "y2_um", "width_um", "cuts", "current_ma", "limit_ma"]

# sky130A.map, drawing purposes
GDS_LAYERS = {
    "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20),
    "mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44),
}
METALS = {"met1", "met2", "met3", "met4", "met5"}
SAMPLES = 21


class PathError(Exception):
    pass


# LIMITS

def derating(fields):
    """Black's equation at one lifetime, from the kit's temperature to the macro's."""
    try:
        n, ea = float(fields["n"]), float(fields["ea_ev"])
        kit_k, use_k = float(fields["kit_c"]) + 273.15, float(fields["use_c"]) + 273.15
    except (KeyError, ValueError) as error:
        raise PathError(f"derate line lacks or garbles {error}")
    return math.exp(ea / (n * BOLTZMANN_EV) * (1 / use_k - 1 / kit_k))


def read_limits(path):
    if not path.is_file():
        raise PathError(f"{path}: no such file")
    derate = None
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("# derate:"):
            fields = dict(item.split("=", 1) for item in line.split(":", 1)[1].split() if "=" in item)
            derate = derating(fields)
            typed = float(fields.get("factor", "nan"))
            if not abs(typed - derate) <= 0.01 * derate:
                raise PathError(f"typed derating {typed} against {derate:.4f} from n and Ea")
        elif not line.startswith("#") and line.strip():
            rows.append(line)
    if derate is None:
        raise PathError(f"{path}: no derate line")
    table = list(csv.DictReader(rows))
    if not table or list(table[0]) != ["layer", "dc_ma", "rms_ma", "per"]:
        raise PathError(f"{path}: header is not layer,dc_ma,rms_ma,per")
    limits = {}
    for row in table:
        if row["layer"] not in GDS_LAYERS or row["per"] not in ("um", "cut") or None in row.values():
            raise PathError(f"{path}: garbled line {row}")
        try:
            dc = float(row["dc_ma"])
            rms = float(row["rms_ma"]) if row["rms_ma"] else None
        except ValueError:
            raise PathError(f"{path}: garbled figure in {row}")
        if (row["per"] == "um") != (row["layer"] in METALS):
            raise PathError(f"{path}: {row['layer']} limit is not per {'um' if row['layer'] in METALS else 'cut'}")
        limits[row["layer"]] = (dc * derate, None if rms is None else rms * derate)
    missing = set(GDS_LAYERS) - set(limits)
    if missing:
        raise PathError(f"{path}: no limit for {sorted(missing)}")
    return limits


# GDS

def read_paths(path):
    if not path.is_file():
        raise PathError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",") != HEADER:
        raise PathError(f"{path}: header is not {','.join(HEADER)}")
    rows = []
    for number, row in enumerate(csv.reader(lines[1:]), start=2):
        if len(row) != len(HEADER):
            raise PathError(f"{path}:{number}: {len(row)} columns")
        entry = dict(zip(HEADER, row))
        try:
            for key in ("x1_um", "y1_um", "x2_um", "y2_um", "current_ma", "limit_ma"):
                entry[key] = float(entry[key])
            if entry["layer"] in METALS:
                if entry["cuts"] or not entry["width_um"]:
                    raise PathError(f"{path}:{number}: a track has a width and no cuts")
                entry["width_um"] = float(entry["width_um"])
            elif entry["layer"] in GDS_LAYERS:
                if entry["width_um"] or not entry["cuts"]:
                    raise PathError(f"{path}:{number}: a cut array has cuts and no width")
                entry["cuts"] = int(entry["cuts"])
            else:
                raise PathError(f"{path}:{number}: unknown layer {entry['layer']!r}")
        except ValueError as error:
            raise PathError(f"{path}:{number}: {error}")
        if not entry["path"] or entry["current_ma"] <= 0:
            raise PathError(f"{path}:{number}: no path name or no current")
        rows.append((number, entry))
    if not rows:
        raise PathError(f"{path}: no paths")
    return rows


def load_gds(path):
    if not path.is_file():
        raise PathError(f"{path}: no such file")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PathError(f"{path}: {len(tops)} top cells")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*GDS_LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def track_width(layout, metal, entry):
    """Least extent of the merged metal across the segment, over points along it."""
    to_dbu = lambda value: int(round(value / layout.dbu))  # noqa: E731
    x1, y1, x2, y2 = (to_dbu(entry[key]) for key in ("x1_um", "y1_um", "x2_um", "y2_um"))
    if x1 != x2 and y1 != y2:
        raise PathError(f"{entry['path']}: segment is neither horizontal nor vertical")
    reach = to_dbu(1000)
    least = None
    for step in range(SAMPLES):
        x = x1 + (x2 - x1) * step // (SAMPLES - 1)
        y = y1 + (y2 - y1) * step // (SAMPLES - 1)
        if y1 == y2:
            probe = db.Box(x - 1, y - reach, x + 1, y + reach)
        else:
            probe = db.Box(x - reach, y - 1, x + reach, y + 1)
        extent = 0
        for piece in (metal & db.Region(probe)).each():
            box = piece.bbox()
            if box.left <= x <= box.right and box.bottom <= y <= box.top:
                extent = (box.height() if y1 == y2 else box.width()) * layout.dbu
        least = extent if least is None else min(least, extent)
    return least


def cut_count(layout, top, entry):
    index = layout.find_layer(*GDS_LAYERS[entry["layer"]])
    if index is None:
        return 0
    to_dbu = lambda value: int(round(value / layout.dbu))  # noqa: E731
    box = db.Box(to_dbu(min(entry["x1_um"], entry["x2_um"])), to_dbu(min(entry["y1_um"], entry["y2_um"])),
                 to_dbu(max(entry["x1_um"], entry["x2_um"])), to_dbu(max(entry["y1_um"], entry["y2_um"])))
    # Abutted units draw their shared strips twice, so the cuts are merged first
    cuts = db.Region(top.begin_shapes_rec_touching(index, box)).merged()
    return sum(1 for cut in cuts.each() if box.contains(cut.bbox().center()))


def check_cell(csv_path, gds_path, limits):
    """Failures of one cell's table against its GDS, one line each."""
    rows = read_paths(csv_path)
    layout, top = load_gds(gds_path)
    metals = {}
    failures = []
    for number, entry in rows:
        layer = entry["layer"]
        dc, rms = limits[layer]
        wants_rms = "rms" in entry["path"]
        where = f"{csv_path.name}:{number} {entry['path']} ({layer})"
        if layer in METALS:
            if layer not in metals:
                metals[layer] = region(layout, top, layer)
            drawn = track_width(layout, metals[layer], entry)
            if drawn < entry["width_um"] - 0.5 * layout.dbu:
                failures.append(f"{where}: {drawn:.3f} um drawn, {entry['width_um']:.3f} um listed")
            density = rms if wants_rms else dc
            limit = drawn * density
        else:
            if wants_rms:
                failures.append(f"{where}: a cut array has no RMS figure, give its DC current")
                continue
            drawn = cut_count(layout, top, entry)
            if drawn < entry["cuts"]:
                failures.append(f"{where}: {drawn} cuts drawn, {entry['cuts']} listed")
            limit = drawn * dc
        if entry["current_ma"] > limit:
            failures.append(f"{where}: {entry['current_ma']:.3f} mA over the {limit:.3f} mA limit")
        if abs(entry["limit_ma"] - limit) > 0.01 * limit:
            failures.append(f"{where}: limit_ma {entry['limit_ma']:.3f} against {limit:.3f} from the drawing")
    return failures


def cell_tables():
    return sorted(path for path in CURRENT.glob("*.csv") if path.name != "limits.csv")


# DRAWN CELLS

def test_derating_is_blacks_equation():
    factor = derating({"n": "2", "ea_ev": "0.8", "kit_c": "90", "use_c": "125"})
    assert factor == pytest.approx(0.325, abs=0.001)
    assert derating({"n": "1", "ea_ev": "0.8", "kit_c": "90", "use_c": "125"}) == pytest.approx(factor ** 2)
    assert derating({"n": "2", "ea_ev": "0.8", "kit_c": "90", "use_c": "90"}) == pytest.approx(1.0)


def test_kit_limits_are_read_and_derated():
    limits = read_limits(CURRENT / "limits.csv")
    factor = derating({"n": "2", "ea_ev": "0.8", "kit_c": "90", "use_c": "125"})
    assert limits["met2"][0] == pytest.approx(2.8 * factor)
    assert limits["met4"][1] == pytest.approx(14.9 * factor)
    assert limits["via2"] == (pytest.approx(0.48 * factor), None)


@pytest.mark.parametrize("cell", ["pair", "buffer"])
def test_the_cell_has_a_table(cell):
    assert CURRENT / f"{cell}.csv" in cell_tables()


def test_the_detector_has_a_table():
    assert CURRENT / "detector.csv" in cell_tables()


def test_the_comparator_has_a_table():
    assert CURRENT / "comparator.csv" in cell_tables()


@pytest.mark.parametrize("table", cell_tables(), ids=lambda path: path.stem)
def test_drawn_paths_hold_their_currents(table):
    limits = read_limits(CURRENT / "limits.csv")
    failures = check_cell(table, ROOT / "build" / "layout" / f"{table.stem}.gds", limits)
    assert failures == []


# KNOWN ANSWERS

def small_gds(path, narrow_at=None):
    """A 2 um met2 track from x 0 to 20 um, 1 um wide over 2 um at narrow_at, and a 3 x 2 via2 array."""
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("small")
    metal = top.shapes(layout.layer(69, 20))
    if narrow_at is None:
        metal.insert(db.Box(0, 0, 4000, 400))
    else:
        start = int(narrow_at / 0.005)
        metal.insert(db.Box(0, 0, start, 400))
        metal.insert(db.Box(start, 0, start + 400, 200))
        metal.insert(db.Box(start + 400, 0, 4000, 400))
    cuts = top.shapes(layout.layer(69, 44))
    for column in range(3):
        for row in range(2):
            x, y = 100 + 80 * column, 100 + 80 * row
            cuts.insert(db.Box(x, y, x + 40, y + 40))
    layout.write(str(path))


def small_table(path, width="2", cuts="6", current="1.0", limit=None, rms=False):
    factor = derating({"n": "2", "ea_ev": "0.8", "kit_c": "90", "use_c": "125"})
    track_limit = float(width) * (6.1 if rms else 2.8) * factor
    lines = [",".join(HEADER),
             f"{'line_rms' if rms else 'line'},met2,0,1,20,1,{width},,{current},{limit or f'{track_limit:.4f}'}",
             f"stack,via2,0.4,0.4,1.6,1.2,,{cuts},0.5,{6 * 0.48 * factor:.4f}"]
    path.write_text("\n".join(lines) + "\n")


def test_a_good_table_passes(tmp_path):
    small_gds(tmp_path / "small.gds")
    small_table(tmp_path / "small.csv")
    assert check_cell(tmp_path / "small.csv", tmp_path / "small.gds", read_limits(CURRENT / "limits.csv")) == []


@pytest.mark.parametrize("narrow_at", [0.0, 9.0, 17.0])
def test_a_narrowing_anywhere_along_the_track_fails(tmp_path, narrow_at):
    small_gds(tmp_path / "small.gds", narrow_at)
    small_table(tmp_path / "small.csv")
    failures = check_cell(tmp_path / "small.csv", tmp_path / "small.gds", read_limits(CURRENT / "limits.csv"))
    assert any("line (met2): 1.000 um drawn, 2.000 um listed" in failure for failure in failures)


def test_rms_paths_take_the_rms_figure(tmp_path):
    small_gds(tmp_path / "small.gds")
    small_table(tmp_path / "small.csv", current="3", rms=True)
    failures = check_cell(tmp_path / "small.csv", tmp_path / "small.gds", read_limits(CURRENT / "limits.csv"))
    assert failures == []
    small_table(tmp_path / "small.csv", current="3")
    failures = check_cell(tmp_path / "small.csv", tmp_path / "small.gds", read_limits(CURRENT / "limits.csv"))
    assert len(failures) == 1 and "3.000 mA over the 1.821 mA limit" in failures[0]


@pytest.mark.parametrize("edit, message", [
    ({"cuts": "7"}, "6 cuts drawn, 7 listed"),
    ({"current": "2.0"}, "2.000 mA over the 1.821 mA limit"),
    ({"limit": "3.642"}, "limit_ma 3.642 against 1.821"),
])
def test_each_fault_is_reported(tmp_path, edit, message):
    small_gds(tmp_path / "small.gds")
    small_table(tmp_path / "small.csv", **edit)
    failures = check_cell(tmp_path / "small.csv", tmp_path / "small.gds", read_limits(CURRENT / "limits.csv"))
    assert len(failures) == 1 and message in failures[0]


# BAD INPUTS

def test_missing_gds_fails(tmp_path):
    small_table(tmp_path / "small.csv")
    with pytest.raises(PathError, match="no such file"):
        check_cell(tmp_path / "small.csv", tmp_path / "small.gds", read_limits(CURRENT / "limits.csv"))


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("path,layer,x1_um,y1_um,x2_um,y2_um,width_um,cuts,current_ma\n", "header"),
    (",".join(HEADER) + "\nline,met2,0,1,20,1,2,,1.0\n", "9 columns"),
    (",".join(HEADER) + "\nline,met2,0,1,20,1,two,,1.0,1.8\n", "could not convert"),
    (",".join(HEADER) + "\nline,met9,0,1,20,1,2,,1.0,1.8\n", "unknown layer"),
    (",".join(HEADER) + "\nstack,via2,0,1,20,1,2,,1.0,1.8\n", "cut array"),
    (",".join(HEADER) + "\n", "no paths"),
])
def test_garbled_table_fails(tmp_path, text, message):
    small_gds(tmp_path / "small.gds")
    (tmp_path / "small.csv").write_text(text)
    with pytest.raises(PathError, match=message):
        check_cell(tmp_path / "small.csv", tmp_path / "small.gds", read_limits(CURRENT / "limits.csv"))


def test_garbled_limits_fail(tmp_path):
    text = (CURRENT / "limits.csv").read_text()
    for bad, message in [(text.replace("factor=0.325", "factor=0.5"), "typed derating"),
                         (text.replace("# derate:", "# derating"), "no derate line"),
                         (text.replace("via3,0.48,,cut\n", ""), "no limit"),
                         (text.replace("met3,6.8,", "met3,six,"), "garbled figure")]:
        (tmp_path / "limits.csv").write_text(bad)
        with pytest.raises(PathError, match=message):
            read_limits(tmp_path / "limits.csv")
    with pytest.raises(PathError, match="no such file"):
        read_limits(tmp_path / "none.csv")


# PLANTED FAULTS

def build_patched(tmp_path, cell, patch):
    """The cell's layout script with the patch applied, run by Magic in tmp_path; returns the GDS."""
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    script = tmp_path / f"{cell}.tcl"
    shutil.copy(ROOT / "layout" / f"{cell}.tcl", script)
    shutil.copy(ROOT / "layout" / "ring.tcl", tmp_path / "ring.tcl")
    subprocess.run(["patch", "-s", str(script), str(CASES / patch)], check=True)
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=tmp_path,
                   stdin=subprocess.DEVNULL, capture_output=True, timeout=300, check=True)
    gds = tmp_path / f"{cell}.gds"
    assert gds.is_file(), f"Magic wrote no {gds.name}"
    return gds


def test_narrowed_cs_trunk_is_caught(tmp_path):
    gds = build_patched(tmp_path, "pair", "current_pair_narrow_cs.patch")
    failures = check_cell(CURRENT / "pair.csv", gds, read_limits(CURRENT / "limits.csv"))
    assert any(" cs_m4 (met4): 2.400 um drawn, 3.200 um listed" in failure for failure in failures)
    assert all("cs_m4" in failure for failure in failures)


def test_narrowed_buffer_trunk_is_caught(tmp_path):
    gds = build_patched(tmp_path, "buffer", "current_buffer_narrow_trunk.patch")
    failures = check_cell(CURRENT / "buffer.csv", gds, read_limits(CURRENT / "limits.csv"))
    assert any(" CS trunk (met4): 2.400 um drawn, 3.000 um listed" in failure for failure in failures)
    assert any(" CS trunk (met4): 5.850 mA over the 5.306 mA limit" in failure for failure in failures)
    assert all(" CS trunk (met4)" in failure for failure in failures)


# The tables of the tail, buffer, detector and comparator are written by their layout scripts
# as they draw, and committed as copies.
GENERATED = ("tail", "buffer", "detector", "comparator")


@pytest.mark.parametrize("cell", GENERATED)
def test_a_generated_table_is_the_one_its_layout_wrote(cell):
    built = ROOT / "build" / "layout" / f"{cell}.paths.csv"
    assert built.is_file(), f"{built} is missing (make layout)"
    assert (ROOT / "design" / "current" / f"{cell}.csv").read_text() == built.read_text()
