import pytest

from moulin import nodeset

PRINTED = """a.xdut.actrl_preset#branch_1_0 = 5.8837373855e-12
brf#branch = 0.0000000000e+00
clkn = 7.5741532300e-01
ibias = 4.9728800000e-01
xdut.xcore.clk = 1.1400000000e+00
xdut.xcore.xstage1.a = 1.1400000000e+00
vdd#branch = -2.3000000000e-02
"""


def test_keeps_inner_nodes_and_named_pins():
    lines = nodeset.nodeset_lines(nodeset.node_voltages(PRINTED), pins=("ibias",))
    assert lines == [".nodeset v(ibias)=0.4973", ".nodeset v(xdut.xcore.clk)=1.1400",
                     ".nodeset v(xdut.xcore.xstage1.a)=1.1400"]


def test_unsolved_operating_point_fails():
    with pytest.raises(ValueError):
        nodeset.node_voltages(PRINTED + "xdut.vbl = 3.2e+06\n")


def test_empty_print_fails(tmp_path):
    nodes = tmp_path / "nodes.txt"
    nodes.write_text("Error: no such vector\n")
    assert nodeset.main([str(nodes), str(tmp_path / "out.inc")]) == 1
