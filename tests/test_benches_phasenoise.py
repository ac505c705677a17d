import re

import numpy as np
import pytest

from benches.common import BenchError
from benches.phasenoise import (
    check_noise_sources,
    control_record,
    control_voltage,
    flicker_corner,
    noisy_devices,
    resonance,
)
from measure import MeasureError


def parallel_tank(frequency, resistance=650.0, centre=12e9, quality=12.0):
    detune = frequency / centre - centre / frequency
    return resistance / np.abs(1 + 1j * quality * detune)


# Tank

def test_resonance_of_a_parallel_tank():
    frequency = np.linspace(9e9, 16e9, 1401)
    peak, resistance, quality = resonance(frequency, parallel_tank(frequency))
    assert peak == pytest.approx(12e9, rel=1e-3)
    assert resistance == pytest.approx(650, rel=1e-4)
    assert quality == pytest.approx(12, rel=1e-2)


def test_resonance_needs_both_band_edges():
    frequency = np.linspace(11.9e9, 13e9, 201)
    with pytest.raises(MeasureError):
        resonance(frequency, parallel_tank(frequency))


# Flicker

def test_flicker_corner_of_white_plus_one_over_f():
    frequency = np.logspace(4, 8, 21)
    assert flicker_corner(frequency, 3e-19 * (1 + 8e6 / frequency)) == pytest.approx(8e6, rel=1e-6)


def test_flicker_corner_rejects_another_shape():
    frequency = np.logspace(4, 8, 21)
    with pytest.raises(MeasureError):
        flicker_corner(frequency, 3e-19 * (1 + (8e6 / frequency) ** 2))
    with pytest.raises(MeasureError):
        flicker_corner(frequency, -np.ones_like(frequency))


# Control line

class Extracted:
    core_extracted = True


class Schematic:
    core_extracted = False


def evaluate_probe(expression, voltages):
    return eval(re.sub(r"v\(([\w.]+)\)", lambda match: repr(voltages[match.group(1)]), expression))


def test_control_voltage_of_one_core_and_of_both():
    voltages = {
        "xana.xca.x3_gp": 1.00,
        "xana.xca.x3_gn": 0.80,
        "xana.xca.x3_vs": 0.50,
        "xana.xcb.x3_gp": 0.70,
        "xana.xcb.x3_gn": 0.70,
        "xana.xcb.x3_vs": 0.10,
    }
    assert evaluate_probe(control_voltage(Extracted, ["xana.xca"]), voltages) == pytest.approx(0.40)
    assert evaluate_probe(control_voltage(Extracted, ["xana.xca", "xana.xcb"]), voltages) == pytest.approx(0.50)
    assert control_voltage(Schematic, ["xana.xca"]) == "(v(xana.xca.x3.gp)+v(xana.xca.x3.gn))/2-(v(xana.xca.x3.vs))/1"


def test_control_records_are_named_by_code():
    assert control_record(7) == "control_7"
    assert control_record(0, both=True) == "control_both_0"


NETLIST = """
.subckt bitchirp_analog VDD VSS VTUNE
XCA tp tn VTUNE vb_var VDD VSS vco_core
XBIAS vb_var VDD VSS bias
C1 tp VSS 5f
.ends bitchirp_analog
.subckt vco_core TP TN VTUNE VB_VAR VDD VSS
X26 x3_gn VB_VAR VSS rhigh l=20u w=0.5u b=0
X0 x3_vs x3_gp x3_vs VSS sg13_lv_nmos w=9e-05 l=1.3e-07 ng=45
X75 TP x3_gp cap_cmim l=24u w=24u
.ends vco_core
.subckt bias VB_VAR VDD VSS
XMN1 VB_VAR VB_VAR NR VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XR1 NR VSS VSS rppd w=0.5e-6
+ l=54e-6 m=1 b=0
XF VB_VAR VDD feed
XC2 VB_VAR VSS cap_cmim w=36u l=36u m=1
.ends bias
.subckt feed A B
XM1 A B B B sg13_lv_pmos w=1u l=1u
XR1 A B VSS rsil w=1u l=1u
.ends feed
"""
DEVICES = ["xana.xca.x26", "xana.xbias.xr1", "xana.xbias.xf.xr1", "xana.xbias.xmn1", "xana.xbias.xf.xm1"]


def test_noisy_devices_are_every_poly_resistor_and_bias_device():
    assert sorted(noisy_devices([NETLIST])) == sorted(DEVICES)


def test_noisy_devices_need_the_top_and_the_bias_cell():
    with pytest.raises(BenchError):
        noisy_devices([NETLIST.replace(".subckt bias ", ".subckt bias_old ")])
    with pytest.raises(BenchError):
        noisy_devices([NETLIST], top="bitchirp")


def noise_summary(path, devices, value=2.0e-12):
    lines = ["onoise_total = 1.2e-04", "onoise_total_r.xana.xbias.xc2.r1 = 4.8e-09"]
    for device in devices:
        inner = "nr1" if ".xr" in device or ".x26" in device else "nsg13_lv_nmos"
        lines += [f"onoise_total_n.{device}.{inner} = {value:.6e}", f"onoise_total_n.{device}.{inner}_flicker = 0.0"]
        lines.append(f"onoise_total_n.{device}.{inner}_body thermal noise = {value:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_noise_summary_with_every_device(tmp_path):
    assert check_noise_sources(noise_summary(tmp_path / "summary.txt", DEVICES), DEVICES) == len(DEVICES)


def test_noise_summary_without_a_device_fails(tmp_path):
    path = noise_summary(tmp_path / "summary.txt", DEVICES[1:])
    with pytest.raises(BenchError, match="xana.xca.x26"):
        check_noise_sources(path, DEVICES)


def test_noise_summary_with_a_silent_device_fails(tmp_path):
    path = noise_summary(tmp_path / "summary.txt", DEVICES, value=0.0)
    with pytest.raises(BenchError, match="no noise"):
        check_noise_sources(path, DEVICES)


def test_noise_summary_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError):
        check_noise_sources(tmp_path / "none.txt", DEVICES)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("Index   frequency   onoise_spectrum\n0 1e4 4e-7\n")
    with pytest.raises(BenchError):
        check_noise_sources(garbled, DEVICES)
