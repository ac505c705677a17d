from benches.common import KLU, OPTIONS, options


def test_transient_deck_uses_klu():
    body = "INOISE0_1 xana.tpa xana.tna dc 0 sin(0 1n 12e9)\n.tran 1p 3n 0 1p\n"
    assert options(body) == [OPTIONS, KLU]


def test_noise_analysis_keeps_the_default_solver():
    for body in (".control\nnoise v(ctrl) VNOISEIN dec 5 1e4 1e8 1\n.endc", ".noise v(out) vin dec 1 1 10"):
        assert options(body) == [OPTIONS]


def test_noise_source_names_are_no_analysis():
    assert options("VNOISEIN noise_in 0 dc 0 ac 1\nRNOISEIN noise_in 0 1k\n.ac lin 3 1e9 2e9") == [OPTIONS, KLU]
