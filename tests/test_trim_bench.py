import pytest

from lemtrimref import trim_bench


def test_printed_reads_one_value():
    text = "Note: ok\nvref = 5.99e-01\niref = 2e-06\n"
    assert trim_bench.printed(text, "vref") == pytest.approx(0.599)
    assert trim_bench.printed(text, "iref") == pytest.approx(2e-6)


@pytest.mark.parametrize("text", ["iref = 2e-06\n", "vref = 0.6\nvref = 0.7\n", "vref = \n"])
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
