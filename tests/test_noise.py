import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ravix.noise import (OSR, first_order_in_band_v2, flicker_density, flicker_in_band_v2, in_band_v2, integrate_density, kt_over_c,
                         read_raw_point, read_spectrum, snr_db)

CASES = Path(__file__).with_name("cases")


def rc_noise_v2(tmp_path, stop, low=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the noise method cannot be checked")
    deck = (CASES / "noise_rc.sp").read_text().replace("STOP", stop)
    (tmp_path / "rc.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    return integrate_density(*read_spectrum(tmp_path / "rc_noise.txt"), low=low)


def test_resistor_on_2pf_gives_kt_over_c(tmp_path):
    assert rc_noise_v2(tmp_path, "10g") == pytest.approx(kt_over_c(2e-12, 27.0), rel=0.05)


def test_bench_limits_give_kt_over_c(tmp_path):
    assert rc_noise_v2(tmp_path, "10g", low=1e6) == pytest.approx(kt_over_c(2e-12, 27.0), rel=0.05)


def test_band_limited_integral_misses_kt_over_c(tmp_path):
    measured = rc_noise_v2(tmp_path, "312.5k")
    assert measured != pytest.approx(kt_over_c(2e-12, 27.0), rel=0.05)


def test_integral_of_flat_density():
    freq = [10.0 ** (k / 20.0) for k in range(0, 161)]        # 1 Hz to 100 MHz
    density = [2e-9] * len(freq)
    assert integrate_density(freq, density) == pytest.approx(4e-18 * (1e8 - 1.0), rel=1e-3)


def test_integral_from_a_lower_limit():
    freq = [10.0 ** (k / 20.0) for k in range(0, 161)]
    density = [2e-9] * len(freq)
    assert integrate_density(freq, density, low=1e6) == pytest.approx(4e-18 * (1e8 - 1e6), rel=1e-3)
    with pytest.raises(ValueError):
        integrate_density(freq, density, low=9e7)


def test_in_band_share():
    assert in_band_v2(3.2e-9, 0.0) == pytest.approx(1e-10)
    assert in_band_v2(0.0, 3.2e-9) == pytest.approx(1e-10)
    assert in_band_v2(3.2e-9, 6.4e-9, 1e-10) == pytest.approx(4e-10)
    assert in_band_v2(1e-9, 1e-9, osr=4) == pytest.approx(0.5e-9)
    assert OSR == 32


def test_flicker_in_band_known_answer():
    assert flicker_in_band_v2(1e-8, 1e6) == pytest.approx(1e-16 * 1e6 * 5.7446, rel=1e-4)
    assert flicker_in_band_v2(1e-8, 1e6, low=312.5e3 / 2.0) == pytest.approx(1e-10 * 0.693147, rel=1e-4)
    with pytest.raises(ValueError):
        flicker_in_band_v2(1e-8, 1e6, low=1e6)


def test_flicker_density_sums_only_flicker():
    entries = [("onoise_spectrum", 9e-9), ("onoise_n.x.m1.nsg13_lv_pmos", 5e-9),
               ("onoise_n.x.m1.nsg13_lv_pmos_flicker", 3e-9), ("onoise_n.x.m1.nsg13_lv_pmos_flicker", 0.0),
               ("onoise_n.x.m1.nsg13_lv_pmos_idid", 4e-9), ("onoise_n.x.r1.nr1_body 1/f noise", 4e-9),
               ("onoise_n.x.r1.nr1_body thermal noise", 7e-9)]
    assert flicker_density(entries) == pytest.approx(5e-9)
    with pytest.raises(ValueError):
        flicker_density(entries[:2])


def test_raw_point_reads_the_summary():
    entries = read_raw_point(CASES / "noise_summary.txt")
    assert entries[0] == ("frequency", 1e6)
    assert dict(entries)["onoise_n.x.m1.nsg13_lv_pmos_idid"] == pytest.approx(4e-9)
    assert flicker_density(entries) == pytest.approx(5e-9)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("No. Points: 1", "No. Points: 2"),
    lambda text: text.replace("\t4.0e-09", "\tfour"),
    lambda text: text.replace("Values:", "Numbers:"),
    lambda text: text.rsplit("\n", 2)[0] + "\n",
    lambda text: text.replace("4.0e-09", "nan"),
])
def test_garbled_raw_fails(tmp_path, edit):
    path = tmp_path / "bad.raw"
    path.write_text(edit((CASES / "noise_summary.txt").read_text()))
    with pytest.raises(ValueError):
        read_raw_point(path)


def test_snr_of_budget_line():
    assert snr_db(0.51e-9) == pytest.approx(73.44, abs=0.01)
    assert snr_db(1.125e-9) == pytest.approx(70.0, abs=1e-6)


@pytest.mark.parametrize("text", [
    "",
    "1 2e-9\n" * 3,
    "".join(f"{10 ** k} 1e-9\n" for k in range(12)).replace("1e-9", "nan", 1),
    "".join(f"{10 ** k} 1e-9\n" for k in range(12)).replace("1e-9", "x", 1),
    "".join(f"{10 ** (11 - k)} 1e-9\n" for k in range(12)),
    "".join(f"{10 ** k}\n" for k in range(12)),
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_spectrum(tmp_path / "absent.txt")


@pytest.mark.parametrize("bad", [float("nan"), -1e-12])
def test_bad_powers_fail(bad):
    with pytest.raises(ValueError):
        in_band_v2(bad, 1e-9)
    with pytest.raises(ValueError):
        in_band_v2(1e-9, bad)
    with pytest.raises(ValueError):
        in_band_v2(1e-9, 1e-9, bad)


def test_first_order_shaping_known_answer():
    omega = np.linspace(0.0, np.pi / OSR, 20001)
    shaped = np.trapezoid(np.abs(1.0 - np.exp(-1j * omega)) ** 2, omega) / np.pi
    assert first_order_in_band_v2(1.0, a1=1.0) == pytest.approx(shaped, rel=1e-3)
    assert first_order_in_band_v2(0.16e-6) == pytest.approx(1.0039e-10, rel=1e-3)
    with pytest.raises(ValueError):
        first_order_in_band_v2(float("nan"))
