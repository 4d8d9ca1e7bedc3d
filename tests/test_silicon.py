"""The silicon bench's renamed res_xhigh_po: text renaming on made-up files, and one kit unit in ngspice."""

import math
import os
import re
import shutil
from pathlib import Path

import pytest

from lemtrimref import silicon_bench
from lemtrimref.ngspice import run_deck

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "silicon_netlist.spice"
HEADER = CASES / "silicon_header.spice"
KIT = CASES / "silicon_kit.spice"

# the renamed instances of tests/cases/silicon_netlist.spice: line number and the cell it calls
RENAMED_LINES = {3: "sky130_fd_pr__res_xhigh_po_5p73", 4: "sky130_fd_pr__res_xhigh_po_0p69",
                 6: "sky130_fd_pr__res_xhigh_po_5p73", 8: "sky130_fd_pr__res_xhigh_po"}


# Text

def test_rename_instances_renames_only_the_cells():
    text = NETLIST.read_text()
    renamed, cells = silicon_bench.rename_instances(text)
    assert cells == ["sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_xhigh_po_0p69",
                     "sky130_fd_pr__res_xhigh_po_5p73"]
    before, after = text.splitlines(keepends=True), renamed.splitlines(keepends=True)
    assert len(before) == len(after)
    for number, (old, new) in enumerate(zip(before, after)):
        if number in RENAMED_LINES:
            cell = RENAMED_LINES[number]
            expected = re.sub(rf"(?<!\S){cell}(?!\S)", cell.replace("sky130_fd_pr__", "silicon__"), old, count=1)
            assert new == expected
        else:
            assert new == old


def test_rename_without_instance_fails():
    text = ("* no resistor here\nXM1 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
            "XRH a b vss sky130_fd_pr__res_high_po_5p73 l=1\n")
    with pytest.raises(silicon_bench.SiliconError, match="no instance"):
        silicon_bench.rename_instances(text)
    assert silicon_bench.rename_instances(text, require=False) == (text, [])


def test_kit_files_follow_includes_and_the_called_section():
    files = [path.name for path, _ in silicon_bench.kit_files(HEADER)]
    assert files == ["silicon_header.spice", "silicon_library.spice", "silicon_kit.spice"]


def test_silicon_cells_rename_and_put_the_coefficient_back():
    files = silicon_bench.kit_files(HEADER)
    text, nodes = silicon_bench.silicon_cells(files, ["sky130_fd_pr__res_xhigh_po_5p73"])
    assert nodes == ("t1", "t2")
    subcircuits = re.findall(r"(?m)^\.subckt\s+(\S+)", text)
    assert subcircuits == ["silicon__res_xhigh_po", "silicon__res_xhigh_po_5p73"]
    assert re.findall(r"(?m)^\.ends\s+(\S+)", text) == subcircuits
    assert re.search(r"(?m)^x0 r0 r1 sub silicon__res_xhigh_po l=l w=5.73 mult=mult$", text)
    # the kit's parameter names stay
    assert "sw_sky130_fd_pr__res_xhigh_po_rs*l/w" in text
    assert not re.search(r"(?<![\w])sky130_fd_pr__res_xhigh_po", text.replace("sw_sky130_fd_pr__res_xhigh_po", ""))
    body = re.search(r"(?m)^rbody t1 t2 bodymodel r = \{(.*)\}$", text).group(1)
    assert "v(t1,t2)" in body and "temper" in body
    assert "(1+(-1e-3-1e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(temper-(25))+(3e-6)*(temper-(25))*(temper-(25)))" in body
    assert re.search(r"(?m)^rsilicon_noise t2 silicon_noise bodymodel r = \{[^}]*\}$", text)
    assert "v(" not in re.search(r"(?m)^rsilicon_noise .*$", text).group(0)
    assert re.search(r"(?m)^vsilicon_noise silicon_noise t2 0$", text)
    assert re.search(r"(?m)^fsilicon_noise t1 t2 vsilicon_noise 1$", text)


def test_kit_without_the_base_cell_fails(tmp_path):
    kit = re.sub(r"(?s)\.subckt sky130_fd_pr__res_xhigh_po r0.*?\.ends sky130_fd_pr__res_xhigh_po\n", "",
                 KIT.read_text())
    assert "sky130_fd_pr__res_xhigh_po_5p73" in kit and ".subckt sky130_fd_pr__res_xhigh_po " not in kit
    (tmp_path / "kit.spice").write_text(kit)
    (tmp_path / "header.spice").write_text(".include kit.spice\n")
    with pytest.raises(silicon_bench.SiliconError, match="defines no sky130_fd_pr__res_xhigh_po"):
        silicon_bench.silicon_cells(silicon_bench.kit_files(tmp_path / "header.spice"),
                                    ["sky130_fd_pr__res_xhigh_po_5p73"])


def test_kit_without_a_called_wrapper_fails():
    with pytest.raises(silicon_bench.SiliconError, match="defines no sky130_fd_pr__res_xhigh_po_1p41"):
        silicon_bench.silicon_cells(silicon_bench.kit_files(HEADER), ["sky130_fd_pr__res_xhigh_po_1p41"])


def test_write_silicon_fails_on_a_netlist_without_instances(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no resistor\n.subckt toy a b\nR1 a b 1k\n.ends toy\n")
    with pytest.raises(silicon_bench.SiliconError, match="no instance"):
        silicon_bench.write_silicon(tmp_path, HEADER, netlist, NETLIST)


def test_write_silicon_includes_the_renamed_cells(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("* top level\n.subckt top a b vss\nXTOY a b a vss toy\n.ends top\n")
    resistors, cells, written_top, nodes = silicon_bench.write_silicon(tmp_path, HEADER, NETLIST, top)
    lines = cells.read_text().splitlines()
    assert lines[1] == f".include {resistors}"
    assert "\n".join(lines[2:]) + "\n" == silicon_bench.rename_instances(NETLIST.read_text())[0]
    assert written_top == top
    assert re.findall(r"(?m)^\.subckt\s+(\S+)", resistors.read_text()) == [
        "silicon__res_xhigh_po", "silicon__res_xhigh_po_0p69", "silicon__res_xhigh_po_5p73"]


def test_write_silicon_renames_a_top_level_that_calls_the_cells(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("* top level\n.subckt top a b vss\nXR a b vss sky130_fd_pr__res_xhigh_po_5p73 l=4\n.ends top\n")
    _, _, written_top, _ = silicon_bench.write_silicon(tmp_path, HEADER, NETLIST, top)
    assert written_top == tmp_path / silicon_bench.TOP_FILE
    assert "XR a b vss silicon__res_xhigh_po_5p73 l=4" in written_top.read_text()


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert silicon_bench.main() != 0
    assert "is not set" in capsys.readouterr().err


# One 5.73 um unit of the kit at tt, in ngspice

# the kit's body coefficient at the nominal sheet resistance, about 25 C
SHEET = 2000.0
TC1 = -1.47e-3 - 5e-7 * SHEET
TC2 = 2.7e-6
TNOM = 25.0
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def kit_unit(tmp_path_factory):
    """Values that the bench's one-resistor deck prints for the kit at tt, loaded with .lib."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set, so the kit cannot be read"
    assert shutil.which("ngspice"), "ngspice is not on the path"
    library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"{library} is missing"
    folder = tmp_path_factory.mktemp("silicon")
    header = folder / "header.spice"
    # the temperature is then set in .control, as the trim bench does
    header.write_text(f".lib {library} tt\n.temp 27\n")
    files = silicon_bench.kit_files(header)
    text, nodes = silicon_bench.silicon_cells(files, [silicon_bench.CHECK_CELL])
    resistors = folder / silicon_bench.RESISTOR_FILE
    resistors.write_text(text)
    quadratic = silicon_bench.kit_quadratic(files)
    output = run_deck(folder, "unit", silicon_bench.check_deck(f".include {header}", resistors, nodes,
                                                               quadratic["tc1"]))
    values = dict((name, float(value)) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output))
    return values, quadratic, folder


def test_unit_keeps_the_kit_value_at_27c(kit_unit):
    values, _, _ = kit_unit
    assert values["silicon_27"] == pytest.approx(values["kit_27"], rel=1e-4)
    # the kit's own body keeps its value at every temperature, which is what the bench corrects
    assert values["kit_m40"] == pytest.approx(values["kit_85"], rel=1e-3)


def test_unit_body_follows_the_kit_quadratic(kit_unit):
    values, quadratic, _ = kit_unit
    assert values["tc1"] == pytest.approx(TC1, rel=1e-9)
    assert float(quadratic["tc2"]) == TC2 and float(quadratic["tnom"]) == TNOM
    for temp, label in ((-40.0, "m40"), (85.0, "85")):
        delta = temp - TNOM
        expected = 1 + TC1 * delta + TC2 * delta * delta
        assert values[f"body_{label}"] / values["body_25"] == pytest.approx(expected, rel=2e-3)
    # the coefficient is large, so a body that missed the run-time temperature would fail by far
    assert values["body_m40"] / values["body_85"] > 1.3


def test_unit_body_noise_is_4ktr(kit_unit):
    values, _, _ = kit_unit
    for temp, label in ((-40.0, "m40"), (85.0, "85")):
        body = values[f"noise_body_{label}"] / silicon_bench.CHECK_CURRENT
        assert values[f"noise_{label}"] == pytest.approx(math.sqrt(4 * BOLTZMANN * (temp + 273.15) * body), rel=2e-2)


def test_bench_check_passes_on_the_unit(kit_unit):
    values, quadratic, folder = kit_unit
    text = (folder / "unit.log").read_text()
    tc1, r27, ratios, noise = silicon_bench.check_figures(text, float(quadratic["tc2"]), float(quadratic["tnom"]))
    assert tc1 == pytest.approx(TC1)
    assert r27 <= silicon_bench.CHECK_R27
    assert max(ratios.values()) <= silicon_bench.CHECK_RATIO
    assert max(noise.values()) <= silicon_bench.CHECK_NOISE
