import numpy as np
import pytest

from lemtrimref import procedure, trim_bench


def test_printed_reads_one_value():
    text = "Note: ok\nvref = 5.99e-01\niref = 2e-06\n"
    assert trim_bench.printed(text, "vref") == pytest.approx(0.599)
    assert trim_bench.printed(text, "iref") == pytest.approx(2e-6)


@pytest.mark.parametrize("text", ["iref = 2e-06\n", "vref = 0.6\nvref = 0.7\n", "vref = \n",
                                  "vref = \nDoing analysis at TEMP = 27\n", "vref = nothing\n"])
def test_printed_rejects_missing_or_repeated(text):
    with pytest.raises(trim_bench.TrimError):
        trim_bench.printed(text, "vref")


@pytest.mark.parametrize("code, high", [(16, {4}), (5, {0, 2}), (31, {0, 1, 2, 3, 4}), (0, set())])
def test_code_sources(code, high):
    lines = trim_bench.code_sources(code, 1.62).splitlines()
    assert len(lines) == 5
    for bit in range(5):
        expected = 1.62 if bit in high else 0
        assert f"Vcode{bit} code{bit} 0 dc {expected}" in lines


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim_bench.main() != 0
    assert "is not set" in capsys.readouterr().err


def test_read_nodes_keeps_node_voltages(tmp_path):
    path = tmp_path / "point.nodes"
    path.write_text("vref = 5.99e-01\nxdut.xloops.na = 6.7e-01\n"
                    "q.xdut.xloops.xcore.xq1.qpnp#emitter = 6.6e-01\ni(viref) = 2e-06\nnot a value line\n")
    assert trim_bench.read_nodes(path) == {"vref": 0.599, "xdut.xloops.na": 0.67}


@pytest.mark.parametrize("text", ["", "xdut.xloops.na = 0.67\n"])
def test_read_nodes_needs_vref(tmp_path, text):
    path = tmp_path / "point.nodes"
    path.write_text(text)
    with pytest.raises(trim_bench.TrimError):
        trim_bench.read_nodes(path)


def test_read_nodes_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        trim_bench.read_nodes(tmp_path / "none.nodes")


def test_nodeset_leaves_out_driven_and_coded_nodes():
    nodes = {"vdd": 1.8, "vsupply": 1.8, "vref": 0.6, "trim3": 0.0, "xdut.xloops.xtrim.pick2_1": 0.6,
             "xdut.xloops.xtrim.trimb0": 1.8, "xdut.xloops.xtrim.tap16": 0.6, "xdut.xloops.na": 0.676}
    lines = trim_bench.nodeset_lines(nodes).splitlines()
    assert lines == [".nodeset v(vdd)=1.8", ".nodeset v(xdut.xloops.xtrim.tap16)=0.6", ".nodeset v(xdut.xloops.na)=0.676"]


def coded_nodes(codes):
    return {"vdd": 1.8, "vref": 0.6, "trim3": 0.0, "xdut.xloops.xtrim.trimb0": 1.8, "xdut.xloops.sbp": 0.45,
            "xdut.xloops.xtrim.spick2_1": 0.45, "xdut.xloops.na": 0.676, trim_bench.CODES_KEY: codes}


def test_nodeset_sets_coded_nodes_at_the_same_codes():
    lines = trim_bench.nodeset_lines(coded_nodes((19, 11)), (19, 11)).splitlines()
    assert lines == [".nodeset v(vdd)=1.8", ".nodeset v(trim3)=0", ".nodeset v(xdut.xloops.xtrim.trimb0)=1.8",
                     ".nodeset v(xdut.xloops.sbp)=0.45", ".nodeset v(xdut.xloops.xtrim.spick2_1)=0.45",
                     ".nodeset v(xdut.xloops.na)=0.676"]


@pytest.mark.parametrize("codes", [(16, 11), (19, 8), None])
def test_nodeset_leaves_out_coded_nodes_at_other_codes(codes):
    lines = trim_bench.nodeset_lines(coded_nodes((19, 11)), codes).splitlines()
    assert lines == [".nodeset v(vdd)=1.8", ".nodeset v(xdut.xloops.na)=0.676"]


def fake_solver(monkeypatch, levels, fail=()):
    """A solver in place of ngspice: each try at the point gives the vref that levels names for it.

    A point's name ends in "b" for the second of two half steps, "h" for the middle point and "t" for the
    start-up transient; the continued try has the plain name. Tries named in fail raise a simulation error.
    """
    calls = []

    def solve(folder, circuit, code, supply, temp, name, nodes=None, windows=None):
        method = {"b": "halves", "h": "middle", "t": "transient"}.get(name[-1], "continued")
        calls.append(method)
        if method in fail:
            raise trim_bench.SimulationError(f"ngspice run {name} failed: no convergence")
        vref = levels[method]
        return trim_bench.Point({"vref": vref, "iref": 2e-6, "na": 0.67, "idd": 30e-6}, {"vref": vref})

    monkeypatch.setattr(trim_bench, "solve_point", solve)
    return calls


def continue_from(previous=0.600):
    return trim_bench.continued_point(None, {}, 16, (1.8, 39.5), "p", {"vref": previous}, previous, (1.8, 27.0))


def test_real_step_is_kept(monkeypatch):
    step = 0.604
    calls = fake_solver(monkeypatch, {"continued": step, "middle": 0.602, "halves": step, "transient": step})
    point = continue_from()
    assert point.jumped and point.retried
    assert point.values["vref"] == pytest.approx(step)
    assert calls == ["continued", "middle", "halves", "transient"]


def test_real_step_is_counted(monkeypatch):
    fake_solver(monkeypatch, {"continued": 0.604, "middle": 0.602, "halves": 0.60404, "transient": 0.60397})
    tally = trim_bench.Tally()
    points, nodes = trim_bench.walk(None, {}, 16, [(1.8, 39.5)], {"vref": 0.6}, 0.6, "s0_up", (1.8, 27.0), tally)
    assert (tally.jumps, tally.retries, tally.fallbacks) == (1, 1, 0)
    assert points[0][1]["vref"] == pytest.approx(0.604)
    temperature = np.array([-40.0, 27.0, 85.0])
    curve = trim_bench.Curve(temperature, np.array([0.6, 0.6, 0.604]), np.full(3, 2e-6), np.full(3, 30e-6))
    result = trim_bench.TrimResult(np.linspace(0.57, 0.632, 32), 16, {1.8: curve}, tally)
    assert "jump_points = 1" in trim_bench.trim_figures(result, 1.8)


@pytest.mark.parametrize("levels", [
    {"continued": 0.604, "middle": 0.602, "halves": 0.604, "transient": 0.6045},
    {"continued": 0.604, "middle": 0.602, "halves": 0.596, "transient": 0.604},
])
def test_disagreeing_step_fails(monkeypatch, levels):
    fake_solver(monkeypatch, levels)
    with pytest.raises(trim_bench.TrimError, match="differ"):
        continue_from()


def test_step_with_a_failed_try_fails(monkeypatch):
    fake_solver(monkeypatch, {"continued": 0.604, "middle": 0.602, "halves": 0.604, "transient": 0.604},
                fail=("transient",))
    with pytest.raises(trim_bench.TrimError, match="no point"):
        continue_from()


def test_first_try_within_the_jump_limit_gives_the_point(monkeypatch):
    calls = fake_solver(monkeypatch, {"continued": 0.604, "middle": 0.601, "halves": 0.6012, "transient": 0.604})
    point = continue_from()
    assert not point.jumped and point.retried
    assert point.values["vref"] == pytest.approx(0.6012)
    assert calls == ["continued", "middle", "halves"]


def sweep_curves():
    temperature = np.array([-40.0, 27.0, 85.0])
    return {supply: trim_bench.Curve(temperature, np.array([0.5995, 0.6, 0.6005]),
                                     np.array([1.99e-6, 2e-6, 2.01e-6]), supply * np.array([16e-6, 17e-6, 18e-6]))
            for supply in (1.62, 1.8)}


def test_curves_file_holds_every_point(tmp_path):
    path = tmp_path / "curves.csv"
    trim_bench.write_curves(path, sweep_curves())
    lines = path.read_text().splitlines()
    assert lines[0] == "supply_v,temp_c,vref_mv,iref_ua,idd_ua"
    assert len(lines) == 7
    assert lines[1] == "1.62,-40,599.5000,1.99000,25.9200"
    assert lines[-1] == "1.8,85,600.5000,2.01000,32.4000"


def test_curves_file_refuses_a_point_without_current(tmp_path):
    curves = sweep_curves()
    curves[1.8].idd[1] = np.nan
    with pytest.raises(trim_bench.TrimError):
        trim_bench.write_curves(tmp_path / "curves.csv", curves)
    assert not (tmp_path / "curves.csv").exists()


# Two-field procedure

def fake_procedure(monkeypatch, chord_ppm):
    """A part whose chord at the nominal codes is chord_ppm; each slope code turns it by the nominal step."""
    calls = []
    untrimmed = np.linspace(0.568, 0.630, 32)

    def search(folder, circuit, name, nodes=None, windows=None):
        calls.append(("search", circuit["slope"]))
        shift = -0.002 * (circuit["slope"] - procedure.SLOPE_NOMINAL)
        return untrimmed + shift, {"vref": untrimmed[16] + shift}

    def hot_insertion(folder, circuit, nodes, vref, tally, windows=None):
        calls.append(("hot", circuit["slope"]))
        return vref + chord_ppm * 1e-6 * procedure.TARGET * (procedure.HOT_TEMP - procedure.TRIM_TEMP)

    def solve_point(folder, circuit, code, supply, temp, name, nodes=None, windows=None):
        shift = -0.002 * (circuit["slope"] - procedure.SLOPE_NOMINAL)
        return trim_bench.Point({"vref": untrimmed[code] + shift, "iref": 2e-6, "na": 0.67, "idd": 30e-6}, {})

    def sweep_curve(folder, circuit, code, supply, index, base, tally, windows=None):
        calls.append(("sweep", circuit["slope"], code))
        temperature = np.array([-40.0, 27.0, 85.0])
        return trim_bench.Curve(temperature, np.full(3, base.values["vref"]), np.full(3, 2e-6), np.full(3, 30e-6))

    for name, function in (("search", search), ("hot_insertion", hot_insertion), ("solve_point", solve_point),
                           ("sweep_curve", sweep_curve)):
        monkeypatch.setattr(trim_bench, name, function)
    return calls


@pytest.mark.parametrize("view", ["kit", "silicon"])
@pytest.mark.parametrize("offset_codes", [3, -4])
def test_procedure_sets_slope_then_vref(monkeypatch, view, offset_codes):
    target = procedure.target_chord_ppm(procedure.CURVATURE[view])
    calls = fake_procedure(monkeypatch, target - offset_codes * procedure.SLOPE_STEP_PPM[view])
    result = trim_bench.trim_sweep(None, {}, view=view)
    assert result.slope == procedure.SLOPE_NOMINAL + offset_codes
    assert calls[:3] == [("search", 8), ("hot", 8), ("search", result.slope)]
    # the vref code is picked at the new slope code, which moved vref by 2 mV a code
    assert result.by_code[result.code] == pytest.approx(0.600, abs=0.0011)
    assert all(call[1] == result.slope for call in calls if call[0] == "sweep")
    figures = trim_bench.trim_figures(result, 1.8)
    assert f"slope_code = {result.slope}" in figures
    assert f"vref_slope_shift_mv = {-2.0 * offset_codes:.4f}" in figures


def test_procedure_keeps_the_nominal_search(monkeypatch):
    calls = fake_procedure(monkeypatch, procedure.target_chord_ppm(procedure.CURVATURE["kit"]))
    result = trim_bench.trim_sweep(None, {})
    assert result.slope == procedure.SLOPE_NOMINAL
    assert [call for call in calls if call[0] == "search"] == [("search", 8)]


def test_procedure_flags_a_cut_slope(monkeypatch):
    fake_procedure(monkeypatch, procedure.target_chord_ppm(procedure.CURVATURE["kit"]) + 30 * procedure.SLOPE_STEP_PPM["kit"])
    result = trim_bench.trim_sweep(None, {})
    assert result.slope == 0 and result.slope_cut
    assert "slope_cut = 1" in trim_bench.trim_figures(result, 1.8)


def test_search_with_a_tap_that_reads_no_number_fails(monkeypatch):
    taps = 0.568 + 0.002 * np.arange(32)
    lines = ["vref = 0.600", "iref = 2e-06", "na = 0.67", "vsupply_current = -3e-05"]
    lines += [f"v(xdut.xloops.xtrim.tap{code}) = {'nan' if code == 5 else f'{value:.6f}'}"
              for code, value in enumerate(taps)]
    monkeypatch.setattr(trim_bench, "run_deck", lambda folder, name, deck: "\n".join(lines) + "\n")
    with pytest.raises(trim_bench.TrimError, match="no number"):
        trim_bench.search(None, {"header": "h", "cells": "c", "root": "r"}, "search")
