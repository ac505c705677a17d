import numpy as np
import pytest

from benches import model
from benches.common import BenchError
from benches.leakage import imbalance
from benches.leakage_check import CheckError, figures, samples
from benches.model import CV_SWEEP, block_deck, control_deck, fit_cv, kvco_spread, pushing_deck, smooth_cv

KNOWN = (124e-15, -3.3e-15, 9.2e-15, 0.31, 0.067, 4e-15, 0.17, 0.12)
NAMES = ("cv_base", "cv_slope", "cv_step1", "cv_mid1", "cv_width1", "cv_step2", "cv_mid2", "cv_width2")


# C-V fit
def test_fit_cv_recovers_a_known_curve():
    vtune = np.array(CV_SWEEP)
    fitted, error = fit_cv(vtune, smooth_cv(vtune, *KNOWN))
    assert error < 1e-17
    model = smooth_cv(vtune, *[fitted[name] for name in NAMES])
    np.testing.assert_allclose(model, smooth_cv(vtune, *KNOWN), rtol=1e-4)


def test_fit_cv_needs_a_falling_curve():
    vtune = np.array(CV_SWEEP)
    with pytest.raises(BenchError):
        fit_cv(vtune, smooth_cv(vtune[::-1], *KNOWN))


def test_fit_cv_rejects_short_or_broken_records():
    with pytest.raises(BenchError):
        fit_cv([0.1, 0.2, 0.3], [1e-13, 0.9e-13, 0.8e-13])
    vtune = np.array(CV_SWEEP)
    capacitance = smooth_cv(vtune, *KNOWN)
    capacitance[5] = np.nan
    with pytest.raises(BenchError):
        fit_cv(vtune, capacitance)


# K_VCO spread
def test_kvco_spread_of_a_straight_line_is_zero():
    vtune = np.linspace(0.15, 0.95, 81)
    spread, gain = kvco_spread(vtune, 23.7e9 + 1.2e9 * (vtune - 0.15))
    assert spread == pytest.approx(0, abs=1e-9)
    assert gain == pytest.approx(1.2e9, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_kvco_spread_takes_the_worst_end_in_either_order(sign):
    # K = 1.2 GHz/V * (1 + 0.4 x) over x from -0.5 to 0.5, every point in the band
    x = np.linspace(-0.5, 0.5, 201)
    vtune = 0.55 + 0.4 * x
    frequency = 24.1e9 + 0.4 * 1.2e9 * (x + sign * 0.2 * x**2)
    spread, _ = kvco_spread(vtune, frequency, low=23e9, high=25e9)
    assert spread == pytest.approx(20, rel=1e-2)


def test_kvco_spread_needs_points_in_the_band():
    vtune = np.linspace(0.15, 0.95, 9)
    with pytest.raises(BenchError):
        kvco_spread(vtune, np.full(9, 25e9) + vtune)


# control-line block run
class DeckSetting:
    vdd = 1.2
    core_extracted = True
    lines = {"tailg": 0.54, "vb_var": 0.8}

    @staticmethod
    def deck(title, body):
        return body


def instances(deck, model):
    return [line.split() for line in deck.splitlines() if line.split() and line.split()[-1] == model]


def test_control_deck_holds_both_cores_on_one_bias_block():
    deck = control_deck(DeckSetting, 5, 1e6)
    cores = instances(deck, "vco_core")
    (bias,) = instances(deck, "bias")
    assert len(cores) == 2
    assert {core[3] for core in cores} == {"vtune"} and {core[4] for core in cores} == {bias[4]}
    assert {core[8] for core in cores} == {bias[3]} == {"tailg"} and {core[9] for core in cores} == {"en"}
    assert "RVT vtune_source vtune 1k" in deck and "CVT vtune 0 1p" in deck
    assert "VB0 b0 0 1.2" in deck and "VB1 b1 0 0.0" in deck and "VB2 b2 0 1.2" in deck
    assert "BCTRL ctrl 0 v=(v(xca.x3_gp)+v(xca.x3_gn))/2-(v(xca.x3_vs))/1" in deck
    assert "noise v(ctrl) VNOISEIN lin 3 1000000 1001000" in deck
    assert "noise v(tailg) VNOISEIN lin 3 1000000 1001000" in deck


def test_block_deck_biases_the_tail_leaf_at_the_core(monkeypatch):
    monkeypatch.setattr(model, "pair_leaf", lambda: ".subckt pair_leaf d g s b\n.ends\n")
    monkeypatch.setattr(model, "leaf", lambda name: f".subckt {name}_leaf t g e vdd vss\n.ends\n")
    deck = block_deck(DeckSetting, 3, 12e9, 1e6)
    (tail_leaf,) = instances(deck, "tail_leaf")
    assert tail_leaf[1:6] == ["tleaf_tail", "tleaf_gate", "vdd", "vdd", "0"]
    assert "RTLEAF tleaf_tail tleaf_sense 1 noisy=0" in deck
    lines = deck.splitlines()
    assert lines.index("let tleaf_gate = v(tailg)") < lines.index("alter vtleafg dc = $&tleaf_gate")
    assert "let leaf_source = v(xcore.tail)" in lines and "alter vtleaft dc = $&leaf_source" in lines
    noise = lines.index("noise v(tleaf_tail, tleaf_sense) VTLEAFG lin 3 1000000 1001000")
    assert lines[noise + 2] == "let v_device = inoise_spectrum[0]"


@pytest.mark.parametrize("current", [-20e-6, 20e-6])
def test_pushing_deck_feeds_the_tail_line(current):
    name, deck = pushing_deck(DeckSetting, 2, current, "model_tail")
    cores = instances(deck, "vco_core")
    (bias,) = instances(deck, "bias")
    assert name == "model_tail" and len(cores) == 2 and len(instances(deck, "trap")) == 2
    assert {core[8] for core in cores} == {bias[3]} and {core[9] for core in cores} == {"vdd"}
    assert f"ILINE 0 xbias.tailline dc {current:.6g}" in deck
    assert "VB0 b0 0 0.0" in deck and "VB1 b1 0 1.2" in deck
    assert "wrdata model_tail.txt v(tpa)-v(tna) v(tailg)" in deck


# tap imbalance
class Record(dict):
    def __init__(self, time, **waves):
        super().__init__(waves)
        self.time = time


def taps(eps_a, eps_b, eta, phi):
    f0 = 12e9
    time = np.arange(0, 3e-9 + 0.25e-12, 0.5e-12)
    omega = 2 * np.pi * f0
    tank_a = np.exp(1j * omega * time)
    tank_b = np.exp(1j * (omega * time + phi))
    waves = {
        "tpa": tank_a.real / 2,
        "tna": -tank_a.real / 2,
        "tpb": tank_b.real / 2,
        "tnb": -tank_b.real / 2,
        "cta": (eps_a * tank_a + eta * tank_a**2).real,
        "ctb": (eps_b * tank_b + eta * tank_b**2).real,
    }
    return Record(time, **waves), f0


def test_imbalance_recovers_each_core_in_its_own_phase():
    record, f0 = taps(eps_a=2e-3 * np.exp(0.3j), eps_b=-1e-3, eta=0.06j, phi=0.2)
    frequency, amplitude, found = imbalance(record.time, record, 1e-9, 3e-9)
    assert frequency == pytest.approx(f0, rel=1e-4)
    assert amplitude == pytest.approx(1, rel=5e-3)
    assert complex(found["eps_a_re"], found["eps_a_im"]) == pytest.approx(2e-3 * np.exp(0.3j), rel=1e-2)
    assert complex(found["eps_b_re"], found["eps_b_im"]) == pytest.approx(-1e-3, rel=1e-2)
    assert complex(found["eta_b_re"], found["eta_b_im"]) == pytest.approx(0.06j, rel=1e-2)
    assert found["phi_ab"] == pytest.approx(0.2, abs=1e-3)


def test_imbalance_tells_the_cores_apart():
    record, _ = taps(eps_a=2e-3, eps_b=-1e-3, eta=0.06, phi=-0.1)
    _, _, found = imbalance(record.time, record, 1e-9, 3e-9)
    assert found["eps_a_re"] == pytest.approx(2e-3, rel=1e-2)
    assert found["eps_b_re"] == pytest.approx(-1e-3, rel=1e-2)
    assert found["phi_ab"] == pytest.approx(-0.1, abs=1e-3)


def test_imbalance_fails_without_oscillation():
    record, _ = taps(eps_a=1e-3, eps_b=1e-3, eta=0.06, phi=0)
    for name in ("tpa", "tna"):
        record[name] = np.zeros_like(record.time)
    with pytest.raises(BenchError):
        imbalance(record.time, record, 1e-9, 3e-9)


# leakage check
def test_figures_reads_printed_lines():
    assert figures("h1_rej_db = 48.2\nnoise\ncpu_s = 6.1\n") == {"h1_rej_db": 48.2, "cpu_s": 6.1}


def test_samples_fail_on_missing_runs(tmp_path):
    with pytest.raises(CheckError):
        samples(tmp_path)
    folder = tmp_path / "spec/leakage/slow_hot_sample_1"
    folder.mkdir(parents=True)
    with pytest.raises(CheckError):
        samples(tmp_path)
    (folder / "command.log").write_text("cpu_s = 6\n")
    with pytest.raises(CheckError):
        samples(tmp_path)
    (folder / "command.log").write_text("h1_rej_db = 48.2\n")
    assert samples(tmp_path) == {"slow_hot": [(48.2, 1, folder)]}
