# ------------------------------------------------------------------------------
# test_noise.py  Noise integration, referral and spectrum reading
# ------------------------------------------------------------------------------
import math

import pytest

from estro import noise

FREQS = [10 ** (index / 10) for index in range(71)]   # 1 Hz to 10 MHz, 10 a decade


def write_spectrum(path, output, referred, freqs=FREQS):
    path.write_text("".join(f" {f:.8e} {o:.8e} {f:.8e} {r:.8e}\n" for f, o, r in zip(freqs, output, referred)))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_white_noise_integrates_to_density_times_root_band():
    rms = noise.integrate(FREQS, [2e-6] * len(FREQS))
    assert rms == pytest.approx(2e-6 * math.sqrt(FREQS[-1] - FREQS[0]), rel=1e-6)


def test_flicker_noise_integrates_to_root_log_ratio():
    density = [3e-6 / math.sqrt(f) for f in FREQS]
    rms = noise.integrate(FREQS, density)
    assert rms == pytest.approx(3e-6 * math.sqrt(math.log(FREQS[-1] / FREQS[0])), rel=1e-6)


def test_referral_divides_by_the_low_frequency_gain():
    output = [4e-6] * len(FREQS)
    low_gain = noise.referred_rms(FREQS, output, [o / 2 for o in output])
    high_gain = noise.referred_rms(FREQS, output, [o / 4 for o in output])
    assert low_gain == pytest.approx(2 * high_gain, rel=1e-9)
    assert low_gain == pytest.approx(2e-6 * math.sqrt(FREQS[-1] - FREQS[0]), rel=1e-6)


def test_spot_picks_the_nearest_point():
    values = list(range(len(FREQS)))
    assert noise.spot(FREQS, values, 1e3) == 30
    assert noise.spot(FREQS, values, 1.2e3) == 31


# ------------------------------------------------------------------------------
# Bad spectra
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bad", [math.nan, 0.0, -1e-6])
def test_nan_zero_or_negative_density_fails(tmp_path, bad):
    output = [1e-6] * len(FREQS)
    output[20] = bad
    write_spectrum(tmp_path / "s.txt", output, [1e-7] * len(FREQS))
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "s.txt")


def test_garbled_or_missing_spectrum_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "none.txt")
    (tmp_path / "s.txt").write_text(" 1.0 2.0 1.0\n 2.0 x 2.0 1.0\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "s.txt")


def test_spectrum_reads_back(tmp_path):
    write_spectrum(tmp_path / "s.txt", [2e-6] * len(FREQS), [1e-6] * len(FREQS))
    freqs, output, referred = noise.read_spectrum(tmp_path / "s.txt")
    assert freqs[0] == pytest.approx(1.0) and output[5] == pytest.approx(2e-6) and referred[5] == pytest.approx(1e-6)


# ------------------------------------------------------------------------------
# Device contributions
# ------------------------------------------------------------------------------
def test_nan_and_negative_devices_are_listed(tmp_path):
    (tmp_path / "d.txt").write_text(
        "inoise_total = 1.0e-3\n"
        "onoise_total = 1.5e-3\n"
        "onoise_total.m.xtop.xdiv.x11.msky130 = -nan\n"
        "onoise_total.m.xtop.xdiv.x11.msky130.id = -nan\n"
        "onoise_total.m.xtop.xref.x8.msky130 = 1.2e-4\n"
        "onoise_total.m.xtop.xbias.xr.msky130.rd = -2.0e-9\n")
    assert noise.negative_devices(tmp_path / "d.txt") == ["m.xtop.xbias.xr.msky130", "m.xtop.xdiv.x11.msky130"]


@pytest.mark.parametrize("total", ["", "onoise_total = nan\n", "onoise_total = -1e-3\n"])
def test_summary_without_a_positive_total_fails(tmp_path, total):
    (tmp_path / "d.txt").write_text(total + "onoise_total.m.x1 = 1e-4\n")
    with pytest.raises(noise.NoiseError):
        noise.negative_devices(tmp_path / "d.txt")
