# ------------------------------------------------------------------------------
# noise.py  Trip noise from the noise bench's spectra
# ------------------------------------------------------------------------------
"""Post script of the noise bench (benches/noise.sp), run in $SIGNOFF_DIR.

The first stage's output noise is integrated over the analysis band and
referred to VDDA by the gain at the lowest frequency, which is the gain that
a slow trip sees.
"""
import math
import os
import re
import sys
from pathlib import Path

SPOT = 1e3
DEVICE = re.compile(r"^\s*(onoise_total\S*)\s*=\s*(\S+)", re.M)
SOURCE = re.compile(r"\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|rbody_thermal)$")


class NoiseError(RuntimeError):
    """A spectrum that is missing, garbled, or not a noise density."""


def read_spectrum(path):
    """(frequencies, output density, input density) from wrdata of onoise and inoise spectra."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise NoiseError(f"{path}: a line of {len(words)} columns, not 4")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise NoiseError(f"{path}: {line.strip()!r} is not numbers") from None
    if len(rows) < 2:
        raise NoiseError(f"{path}: fewer than two frequencies")
    freqs = [row[0] for row in rows]
    output = [row[1] for row in rows]
    referred = [row[3] for row in rows]
    if any(row[0] != row[2] for row in rows):
        raise NoiseError(f"{path}: the two spectra have different frequencies")
    if any(later <= earlier for earlier, later in zip(freqs, freqs[1:])):
        raise NoiseError(f"{path}: frequencies do not rise")
    for name, values in (("output", output), ("input", referred)):
        if any(not math.isfinite(value) or value <= 0 for value in values):
            raise NoiseError(f"{path}: the {name} density is nan, zero or negative at some frequency")
    return freqs, output, referred


def integrate(freqs, density):
    """RMS of a density (per root hertz) over the band, each interval taken as a power law."""
    total = 0.0
    for (f1, d1), (f2, d2) in zip(zip(freqs, density), zip(freqs[1:], density[1:])):
        p1, p2 = d1 * d1, d2 * d2
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


def referred_rms(freqs, output, referred):
    """Output noise over the band divided by the gain at the lowest frequency."""
    gain = output[0] / referred[0]
    return integrate(freqs, output) / gain


def spot(freqs, values, frequency=SPOT):
    """Value at the analysis point nearest the frequency, on a log scale."""
    index = min(range(len(freqs)), key=lambda i: abs(math.log(freqs[i] / frequency)))
    return values[index]


def negative_devices(path):
    """Devices whose integrated output noise ngspice gives as negative or nan, from the summary
    plot's 'print all'. The summary's own total must be a positive number."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path} is missing")
    found = dict(DEVICE.findall(path.read_text()))
    total = found.pop("onoise_total", None)
    try:
        total = float(total)
    except (TypeError, ValueError):
        raise NoiseError(f"{path}: no onoise_total, or one that is not a number") from None
    if not math.isfinite(total) or total <= 0:
        raise NoiseError(f"{path}: onoise_total is {total}")
    if not found:
        raise NoiseError(f"{path}: no device contribution listed")
    negative = set()
    for name, word in found.items():
        try:
            value = float(word)
        except ValueError:
            raise NoiseError(f"{path}: {name} = {word} is not a number") from None
        if math.isnan(value) or value < 0:
            negative.add(SOURCE.sub("", name[len("onoise_total"):].lstrip("._")))
    return sorted(negative)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = {}
        for name in ("trip", "input"):
            freqs, output, referred = read_spectrum(folder / f"noise_{name}.txt")
            results[name] = (referred_rms(freqs, output, referred), spot(freqs, referred))
            negative = negative_devices(folder / f"noise_{name}_devices.txt")
            if negative:
                print(f"note: ngspice gives {len(negative)} devices negative or nan noise in the {name} "
                      "spectrum: " + ", ".join(negative), file=sys.stderr)
            print(f"{name}_negative_devices = {len(negative)}")
    except NoiseError as error:
        sys.exit(f"error: {error}")
    trip, trip_spot = results["trip"]
    input_spot = results["input"][1]
    print(f"trip_noise_uv = {trip * 1e6:.3f}")
    print(f"trip_density_1k_nv = {trip_spot * 1e9:.2f}")
    print(f"input_density_1k_nv = {input_spot * 1e9:.2f}")

    # The comparator's share from the spot densities, since TAP less VREF is
    # not filtered by the first stage and its integral would not compare
    share = trip_spot * trip_spot - input_spot * input_spot
    print(f"comparator_density_1k_nv = {math.sqrt(share) * 1e9 if share > 0 else 0.0:.2f}")

if __name__ == "__main__":
    main()
