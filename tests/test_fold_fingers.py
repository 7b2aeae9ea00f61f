import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import fold_fingers  # noqa: E402


def run(tmp_path, flat, schematic=CASES / "fold_schematic.spice"):
    output = tmp_path / "small.spice"
    code = fold_fingers.main([str(flat), str(output), "--cell", "small", "--schematic", str(schematic)])
    return code, output


def devices(path):
    found = []
    for line in path.read_text().splitlines():
        if line.startswith("XM"):
            tokens = line.split()
            params = dict(token.split("=") for token in tokens[6:])
            found.append((tuple(tokens[1:5]), {key: float(text) for key, text in params.items()}))
    return found


def device(found, nets, nf):
    matches = [size for found_nets, size in found if found_nets == nets and size["nf"] == nf]
    assert len(matches) == 1
    return matches[0]


def test_fingers_fold_with_areas_kept_on_their_nets(tmp_path):
    code, output = run(tmp_path, CASES / "fold_small.spice")
    assert code == 0
    lines = output.read_text().splitlines()
    assert lines[1] == ".subckt small P N C T VSS"
    found = devices(output)

    # X0 and X1, drain and source swapped, one device
    first = device(found, ("C", "N", "P", "VSS"), 2)
    assert first["w"] == pytest.approx(4.0)
    assert first["nf"] == 2
    assert first["ad"] == pytest.approx(0.7 + 0.6)    # on C
    assert first["as"] == pytest.approx(0.5 + 0.4)    # on P
    assert first["pd"] == pytest.approx(3.5 + 3.1)
    assert first["ps"] == pytest.approx(3.0 + 2.5)

    # the other gate is another device
    second = device(found, ("C", "P", "N", "VSS"), 2)
    assert second["w"] == pytest.approx(2.0)
    assert second["nf"] == 2
    assert second["ad"] == pytest.approx(0.35 + 0.3)  # on C
    assert second["as"] == pytest.approx(0.25 + 0.2)  # on N

    # shorted dummies keep both sides' areas
    dummy = device(found, ("C", "VSS", "C", "VSS"), 2)
    assert dummy["w"] == pytest.approx(4.0)
    assert dummy["ad"] == pytest.approx(0.4)
    assert dummy["as"] == pytest.approx(0.6)

    # a finger of another width is not folded in
    odd = device(found, ("C", "N", "P", "VSS"), 1)
    assert odd["w"] == pytest.approx(3.0)
    assert len(found) == 4

    assert "X7 T P sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in lines
    assert "C0 P N 1.5f" in lines
    assert "C1 C VSS 0.25f" in lines

    # 84.03 aF/um2 under the 10 um square MIM comes off the 9 fF between its plates
    assert "C2 P T 0.597f" in lines


def test_garbled_finger_fails(tmp_path, capsys):
    code, output = run(tmp_path, CASES / "fold_garbled.spice")
    assert code == 1
    assert "not a number" in capsys.readouterr().err
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    code, output = run(tmp_path, tmp_path / "absent.spice")
    assert code == 1
    assert not output.exists()


def test_port_with_no_net_fails(tmp_path, capsys):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt small P N C T VSS BAND0\n.ends\n")
    code, _ = run(tmp_path, CASES / "fold_small.spice", schematic)
    assert code == 1
    assert "BAND0" in capsys.readouterr().err


def test_cell_missing_from_schematic_fails(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt other P N\n.ends\n")
    code, _ = run(tmp_path, CASES / "fold_small.spice", schematic)
    assert code == 1


def flat_with(tmp_path, old, new):
    text = (CASES / "fold_small.spice").read_text()
    assert old in text
    flat = tmp_path / "flat.spice"
    flat.write_text(text.replace(old, new))
    return flat


def test_mim_plates_with_less_than_the_overlap_fail(tmp_path, capsys):
    code, output = run(tmp_path, flat_with(tmp_path, "C2 P T 9f", "C2 P T 5f"))
    assert code == 1
    assert "8.403 fF of Magic's overlap" in capsys.readouterr().err
    assert not output.exists()


def test_mim_with_no_capacitance_between_its_plates_fails(tmp_path):
    code, _ = run(tmp_path, flat_with(tmp_path, "C2 P T 9f\n", ""))
    assert code == 1


def test_mim_size_not_in_um_fails(tmp_path, capsys):
    code, _ = run(tmp_path, flat_with(tmp_path, "l=10 w=10", "l=10u w=10u"))
    assert code == 1
    assert "not in um" in capsys.readouterr().err


def test_finger_width_unlike_the_schematic_fails(tmp_path, capsys):
    schematic = tmp_path / "schematic.spice"
    text = (CASES / "fold_schematic.spice").read_text()
    schematic.write_text(text.replace("W=3 nf=1", "W=3.1 nf=1"))
    code, output = run(tmp_path, CASES / "fold_small.spice", schematic)
    assert code == 1
    error = capsys.readouterr().err
    assert "fingers of 3 um" in error
    assert "1, 2, 3.1" in error
    assert not output.exists()


def test_finger_width_within_one_percent_passes(tmp_path):
    schematic = tmp_path / "schematic.spice"
    text = (CASES / "fold_schematic.spice").read_text()
    schematic.write_text(text.replace("W=3 nf=1", "W=3.02 nf=1"))
    code, _ = run(tmp_path, CASES / "fold_small.spice", schematic)
    assert code == 0


def test_schematic_device_with_no_width_fails(tmp_path, capsys):
    schematic = tmp_path / "schematic.spice"
    text = (CASES / "fold_schematic.spice").read_text()
    schematic.write_text(text.replace("W=3 nf=1", "nf=1"))
    code, _ = run(tmp_path, CASES / "fold_small.spice", schematic)
    assert code == 1
    assert "has no w" in capsys.readouterr().err
