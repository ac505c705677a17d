import types

import pytest

from benches.circuit import logic_input, set_input, sources
from benches.common import KLU, OPTIONS, BenchError, options


def test_transient_deck_uses_klu():
    body = "INOISE0_1 xana.tpa xana.tna dc 0 sin(0 1n 12e9)\n.tran 1p 3n 0 1p\n"
    assert options(body) == [OPTIONS, KLU]


def test_noise_analysis_keeps_the_default_solver():
    for body in (".control\nnoise v(ctrl) VNOISEIN dec 5 1e4 1e8 1\n.endc", ".noise v(out) vin dec 1 1 10"):
        assert options(body) == [OPTIONS]


def test_noise_source_names_are_no_analysis():
    assert options("VNOISEIN noise_in 0 dc 0 ac 1\nRNOISEIN noise_in 0 1k\n.ac lin 3 1e9 2e9") == [OPTIONS, KLU]


# a setting whose kit-buffer run has been made, at 1.2 V
HELD = types.SimpleNamespace(vdd=1.2, held={1: (1700.0, 1.7e-15), 0: (970.0, 1.6e-15)})


def test_held_input_is_the_buffer_output_without_its_transistors():
    high = logic_input("b1", 1, HELD)
    low = logic_input("b0", 0, HELD)
    assert "sg13g2_buf_1" not in high + low
    assert "Rb1 b1_source b1 1700" in high and "Vb1 b1_source 0 1.2" in high
    assert "Rb0 b0_source b0 970" in low and "Vb0 b0_source 0 0" in low
    assert "Cb1 b1 0 1.7e-15" in high and "Cb0 b0 0 1.6e-15" in low


def test_input_with_edges_keeps_the_kit_buffer():
    edge = logic_input("en_a", "pwl(0 0 1n 0 1.05n 1.2)", HELD)
    assert "Xen_a en_a en_a_drive vdd 0 sg13g2_buf_1" in edge


def test_set_input_moves_source_and_resistance():
    assert set_input("en_b", 1, HELD) == ["alter ven_b dc = 1.2", "alter ren_b = 1700"]
    assert set_input("en_b", 0, HELD) == ["alter ven_b dc = 0.0", "alter ren_b = 970"]


@pytest.mark.parametrize("level", [0.5, 2, -1])
def test_held_input_is_0_or_1(level):
    with pytest.raises(BenchError):
        logic_input("b0", level, HELD)


class LineSetting:
    vdd = 1.2
    lines = {"tailg": 0.5431, "vb_var": 0.7965}


def test_sources_guess_both_bias_lines():
    assert sources(LineSetting, 0.55).startswith(".nodeset v(xana.tailg)=0.5431 v(xana.vb_var)=0.7965\n")
    assert sources(LineSetting, 0.55, prefix="xtop.xana.").startswith(".nodeset v(xtop.xana.tailg)=0.5431 ")
    assert "VDD vdd 0 1.2" in sources(LineSetting, 0.55, prefix="")
