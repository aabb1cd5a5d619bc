"""HBT table tests"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "hbt_table.py"
sys.path.insert(0, str(ROOT / "tools"))

import hbt_table  # noqa: E402

FREQUENCY = np.logspace(5, np.log10(2e12), 148)


def run_cli(*arguments, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    print(f"hbt_table.py {' '.join(arguments)} -> {result.returncode}")
    return result


def thermal_density(resistance, transconductance, temperature_c):
    return transconductance * math.sqrt(4 * hbt_table.BOLTZMANN * (temperature_c + 273.15) * resistance)


# fT

@pytest.mark.parametrize("beta, ft", [(800, 65.8e9), (300, 290e9), (1200, 7.6e9)])
def test_transit_frequency_single_pole(beta, ft):
    h21 = beta / (1 + 1j * FREQUENCY * beta / ft)
    assert hbt_table.transit_frequency(FREQUENCY, h21) == pytest.approx(ft, rel=2e-3)


def test_transit_frequency_ignores_far_excess_pole():
    ft = 60e9
    h21 = 800 / (1 + 1j * FREQUENCY * 800 / ft) / (1 + 1j * FREQUENCY / (4 * ft))
    assert hbt_table.transit_frequency(FREQUENCY, h21) == pytest.approx(ft, rel=5e-3)


def test_transit_frequency_needs_minus_twenty_db_slope():
    # Give two coincident poles, so |h21| falls 40 dB a decade
    h21 = 800 / (1 + 1j * FREQUENCY / 5e7) ** 2
    with pytest.raises(hbt_table.TableError):
        hbt_table.transit_frequency(FREQUENCY, h21)


def test_transit_frequency_needs_crossing_and_gain():
    with pytest.raises(hbt_table.TableError):
        hbt_table.transit_frequency(FREQUENCY, 800 / (1 + 1j * FREQUENCY / 1e20))
    with pytest.raises(hbt_table.TableError):
        hbt_table.transit_frequency(FREQUENCY, 20 / (1 + 1j * FREQUENCY * 20 / 60e9))


# rbb' and re

@pytest.mark.parametrize("temperature", [-20, 27, 105])
def test_noise_resistance_round_trip(temperature):
    transconductance = 2.4e-3
    density = thermal_density(95.0, transconductance, temperature)
    assert hbt_table.noise_resistance([density], transconductance, temperature) == pytest.approx(95.0, rel=1e-9)


def test_noise_resistance_adds_base_resistors_in_both_orders():
    external = thermal_density(26.0, 1.8e-3, 27)
    internal = thermal_density(70.0, 1.8e-3, 27)
    assert hbt_table.noise_resistance([external, internal], 1.8e-3, 27) == pytest.approx(96.0, rel=1e-9)
    assert hbt_table.noise_resistance([internal, external], 1.8e-3, 27) == pytest.approx(96.0, rel=1e-9)


def test_noise_resistance_uses_kelvin():
    density = thermal_density(100.0, 1e-3, 27)
    cold = hbt_table.noise_resistance([density], 1e-3, -20)
    hot = hbt_table.noise_resistance([density], 1e-3, 105)
    assert cold == pytest.approx(100.0 * 300.15 / 253.15, rel=1e-9)
    assert hot == pytest.approx(100.0 * 300.15 / 378.15, rel=1e-9)


# VBE interpolation

def test_vbe_at_currents_on_exponential():
    thermal_voltage = 0.025852
    vbe = np.arange(0.40, 1.10, 0.002)
    collector = 1e-17 * np.exp(vbe / (1.02 * thermal_voltage))
    targets = np.array([5e-6, 62.5e-6, 2e-3])
    expected = 1.02 * thermal_voltage * np.log(targets / 1e-17)
    assert hbt_table.vbe_at_currents(vbe, collector, targets) == pytest.approx(expected, abs=1e-5)


def test_vbe_at_currents_rejects_short_sweep_and_fold():
    vbe = np.arange(0.40, 0.70, 0.002)
    collector = 1e-17 * np.exp(vbe / 0.026)
    with pytest.raises(hbt_table.TableError):
        hbt_table.vbe_at_currents(vbe, collector, [2e-3])
    folded = collector.copy()
    folded[50] = folded[49]
    with pytest.raises(hbt_table.TableError):
        hbt_table.vbe_at_currents(vbe, folded, [1e-9])


def test_interpolate_at_operating_density():
    currents = [40e-6, 62.5e-6, 100e-6]
    assert hbt_table.interpolate_at(currents, [0.76, 0.77, 0.79], 62.5e-6) == pytest.approx(0.77)


# Decks and logs

def test_point_deck_holds_unit_and_noise_contributions():
    deck = hbt_table.point_deck(27, [0.7, 0.8])
    assert ".lib cornerHBT.lib hbt_typ" in deck
    assert "xq c b 0 0 npn13G2" in deck
    assert "set num_threads=1" in deck
    assert deck.count("noise v(sense) vb lin 1 100000 100000 1\n") == 2
    assert deck.count("destroy all") == 2


def test_parse_points_reads_figures():
    log = ("point 0 op -6.25E-05 -7.8E-08\n"
           "point 0 noise 5.6E-12 2.2E-09 1.1E-12 1.9E-12 1.2E-12\n")
    points = hbt_table.parse_points(log, 1)
    assert points[0]["op"] == [-6.25e-05, -7.8e-08]
    assert len(points[0]["noise"]) == 5


@pytest.mark.parametrize("log", [
    "point 0 op -6.25E-05 -7.8E-08\npoint 0 noise 5.6E-12 2.2E-09   \n",
    "point 0 op -6.25E-05 -7.8E-08\n",
    "point 0 op -6.25E-05 nan?\npoint 0 noise 5.6E-12 2.2E-09 1.1E-12 1.9E-12 1.2E-12\n",
])
def test_parse_points_rejects_blank_or_missing_figures(log):
    with pytest.raises(hbt_table.TableError):
        hbt_table.parse_points(log, 1)


def test_run_ngspice_fails_on_error_line(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    shutil.copy(hbt_table.kit_folder(hbt_table.KIT) / ".spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "broken.sp").write_text(
        "* broken deck\n.lib cornerHBT.lib hbt_typ\nvb b 0 0.7\nxq c b 0 0 npn13G2\n"
        ".control\nop\necho \"point 0 op $&nosuch#branch\"\n.endc\n.end\n")
    with pytest.raises(hbt_table.TableError):
        hbt_table.run_ngspice(tmp_path, "broken.sp", hbt_table.KIT, ngspice)


# Command line

def test_wrong_kit_fails(tmp_path):
    out = tmp_path / "table.md"
    result = run_cli("--kit", "nokit", "--out", str(out))
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not out.exists()


def test_missing_ngspice_fails(tmp_path):
    out = tmp_path / "table.md"
    environment = dict(os.environ, PATH=str(tmp_path))
    result = run_cli("--out", str(out), env=environment)
    assert result.returncode != 0
    assert "ngspice" in result.stderr
    assert not out.exists()
