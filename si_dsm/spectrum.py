import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import signal

CLOCK_HZ = 2.45e6
DECIMATION = 128
BAND_HZ = 9600.0
POINTS = 8192

# Half width of the Blackman window's main lobe: its first zero is three bins out.
LOBE_BINS = 3


class SpectrumError(Exception):
    pass


@dataclass
class Result:
    sndr_db: float
    signal_dbfs: float
    tone_bin: int
    tone_hz: float
    tone_phase_deg: float
    dc_fs: float


# BITSTREAM FILE

def read_bits(path):
    """The bits of a file as +1 and -1. The file's first line is 'clocks N', and the N
    characters 0 or 1 that follow may be split over lines."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"no bitstream file {path}")
    header, newline, body = path.read_bytes().partition(b"\n")
    fields = header.split()
    if not newline or len(fields) != 2 or fields[0] != b"clocks" or not fields[1].isdigit():
        raise SpectrumError(f"{path} does not begin with a line 'clocks N'")
    count = int(fields[1])

    characters = np.frombuffer(body.replace(b"\n", b""), dtype=np.uint8)
    garbled = np.nonzero((characters != ord("0")) & (characters != ord("1")))[0]
    if garbled.size:
        raise SpectrumError(f"{path} holds {chr(characters[garbled[0]])!r} at bit {garbled[0]}")
    if characters.size != count:
        raise SpectrumError(f"{path} holds {characters.size} bits, its header says {count}")
    if count == 0:
        raise SpectrumError(f"{path} holds no bits")
    return np.where(characters == ord("1"), 1.0, -1.0)


# DECIMATION

def sinc3_taps(factor=DECIMATION):
    boxcar = np.ones(factor) / factor
    return np.convolve(np.convolve(boxcar, boxcar), boxcar)


def decimate(bits, factor=DECIMATION):
    """sinc^3 decimation, keeping only the outputs whose filter span lies wholly in the record."""
    taps = sinc3_taps(factor)
    if len(bits) < len(taps):
        raise SpectrumError(f"{len(bits)} bits are fewer than the filter's {len(taps)} taps")
    filtered = signal.oaconvolve(np.asarray(bits, dtype=float), taps, mode="valid")
    return filtered[::factor]


# SPECTRUM AND SNDR

def windowed_spectrum(samples, points=POINTS):
    """Blackman-window FFT of the last points samples, scaled so that a sine of amplitude 1
    reads 1 at its bin."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < points:
        raise SpectrumError(f"{samples.size} samples are fewer than the {points} of the FFT")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("a sample is not finite")
    window = signal.windows.blackman(points, sym=False)
    return np.fft.rfft(samples[-points:] * window) * 2 / np.sum(window)


def analyse(samples, sample_hz=CLOCK_HZ / DECIMATION, band_hz=BAND_HZ, points=POINTS, tone_bin=None):
    """SNDR of the largest tone in band. Its main lobe is the signal, the bins of DC are left
    out, and every other bin up to the band edge counts as noise and distortion."""
    spectrum = windowed_spectrum(samples, points)
    power = np.abs(spectrum) ** 2
    bins = np.arange(power.size)
    band = bins * sample_hz / points <= band_hz
    dc = bins <= LOBE_BINS

    candidates = np.nonzero(band & ~dc)[0]
    if candidates.size == 0:
        raise SpectrumError("the band holds no bin above DC")
    found = int(candidates[np.argmax(power[candidates])])
    if tone_bin is not None and found != tone_bin:
        raise SpectrumError(f"the largest tone is in bin {found}, expected {tone_bin}")

    lobe = np.abs(bins - found) <= LOBE_BINS
    noise = band & ~lobe & ~dc
    # The Nyquist bin has no mirror, so it carries half the weight of the others.
    weight = np.where(bins == points // 2, 0.5, 1.0)
    signal_power = np.sum(power[lobe] * weight[lobe])
    noise_power = np.sum(power[noise] * weight[noise])
    if noise_power <= 0:
        raise SpectrumError("the band holds no noise, so the SNDR is not defined")

    # The lobe's power is the squared amplitude times the window's noise bandwidth in bins,
    # 1.73 for Blackman.
    window = signal.windows.blackman(points, sym=False)
    noise_bandwidth = points * np.sum(window ** 2) / np.sum(window) ** 2
    amplitude = np.sqrt(signal_power / noise_bandwidth)

    return Result(
        sndr_db=float(10 * np.log10(signal_power / noise_power)),
        signal_dbfs=float(20 * np.log10(amplitude)),
        tone_bin=found,
        tone_hz=float(found * sample_hz / points),
        tone_phase_deg=float(np.degrees(np.angle(spectrum[found]))),
        dc_fs=float(np.mean(np.asarray(samples, dtype=float)[-points:])),
    )


def analyse_bits(path, tone_bin=None, points=POINTS):
    return analyse(decimate(read_bits(path)), points=points, tone_bin=tone_bin)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of a modulator bitstream after sinc^3 decimation")
    parser.add_argument("bits", help="bitstream file: 'clocks N', then N characters 0 or 1")
    parser.add_argument("--tone-bin", type=int, help="fail unless the tone is in this bin")
    parser.add_argument("--points", type=int, default=POINTS, help="FFT length in decimated samples")
    args = parser.parse_args(argv)
    try:
        result = analyse_bits(args.bits, args.tone_bin, args.points)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"signal_dbfs = {result.signal_dbfs:.3f}")
    print(f"tone_hz = {result.tone_hz:.2f}")
    print(f"tone_phase_deg = {result.tone_phase_deg:.2f}")
    print(f"dc_fs = {result.dc_fs:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
