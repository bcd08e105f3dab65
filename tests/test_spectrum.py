import numpy as np
import pytest

from si_dsm import spectrum

POINTS = 8192
TONE_BIN = 857


def sine(cycles, amplitude=0.5, phase=0.3, points=POINTS):
    n = np.arange(points)
    return amplitude * np.sin(2 * np.pi * cycles * n / points + phase)


def second_order_bits(clocks, cycles, period, amplitude=0.5, offset=0.0):
    """Ideal second-order loop, y = sign(v2), a = 0.5, in units of the DAC level."""
    n = np.arange(clocks)
    x = offset + amplitude * np.sin(2 * np.pi * cycles * n / period)
    v1 = v2 = 0.0
    bits = np.empty(clocks)
    for k in range(clocks):
        y = 1.0 if v2 > 0 else -1.0
        v1, v2 = v1 + x[k] - y, v2 + 0.5 * v1 - y
        bits[k] = y
    return bits


def write_bits(path, bits, count=None, line=128):
    text = "".join("1" if bit > 0 else "0" for bit in bits)
    lines = [text[i:i + line] for i in range(0, len(text), line)]
    path.write_text(f"clocks {len(bits) if count is None else count}\n" + "\n".join(lines) + "\n")
    return path


def blackman_sndr(cycles, amplitude, phase, points=POINTS, lobe=3):
    """SNDR of a pure off-bin sine under a periodic Blackman window, from the window's three
    cosine terms and the closed-form transform of a finite exponential."""
    def dirichlet(delta):
        return np.exp(1j * np.pi * delta * (points - 1) / points) * np.sin(np.pi * delta) / np.sin(np.pi * delta / points)

    k = np.arange(points // 2 + 1)
    total = np.zeros(k.size, dtype=complex)
    for m, c in ((0, 0.42), (1, -0.25), (-1, -0.25), (2, 0.04), (-2, 0.04)):
        total += c * (np.exp(1j * phase) * dirichlet(cycles + m - k) - np.exp(-1j * phase) * dirichlet(-cycles + m - k))
    power = np.abs(amplitude * total / 2j) ** 2
    peak = int(round(cycles))
    in_lobe = np.abs(k - peak) <= lobe
    noise = ~in_lobe & (k > lobe)
    weight = np.where(k == points // 2, 0.5, 1.0)
    return 10 * np.log10(np.sum(power[in_lobe]) / np.sum(power[noise] * weight[noise]))


# KNOWN TONES

def test_tone_in_white_noise_reads_the_power_ratio():
    rng = np.random.default_rng(7)
    noise = rng.normal(0.0, 1e-3, POINTS)
    result = spectrum.analyse(sine(TONE_BIN) + noise, tone_bin=TONE_BIN)

    # The noise spreads evenly over 4096 one-sided bins. Bins 4 to 4095 count, less the 7 of
    # the tone's lobe, and the Nyquist bin counts half.
    counted = (4092 - 7 + 0.5) / 4096
    expected = 10 * np.log10((0.5 ** 2 / 2) / (np.var(noise) * counted))
    assert expected == pytest.approx(50.98, abs=0.2)
    assert result.sndr_db == pytest.approx(expected, abs=0.2)
    assert result.signal_dbfs == pytest.approx(20 * np.log10(0.5), abs=0.01)
    assert result.tone_hz == pytest.approx(2002.38, abs=0.01)


def test_amplitude_doubles_to_six_decibels_more():
    rng = np.random.default_rng(8)
    noise = rng.normal(0.0, 1e-3, POINTS)
    small = spectrum.analyse(sine(TONE_BIN, amplitude=0.25) + noise)
    large = spectrum.analyse(sine(TONE_BIN, amplitude=0.5) + noise)
    assert large.sndr_db - small.sndr_db == pytest.approx(6.02, abs=0.05)
    assert small.signal_dbfs == pytest.approx(-12.04, abs=0.01)


def test_off_bin_tone_reads_the_blackman_leakage():
    result = spectrum.analyse(sine(857.3, amplitude=0.5, phase=0.3))
    expected = blackman_sndr(857.3, 0.5, 0.3)
    assert 50 < expected < 65
    assert result.tone_bin == 857
    assert result.sndr_db == pytest.approx(expected, abs=0.05)


def test_coherent_tone_has_no_leakage():
    assert spectrum.analyse(sine(TONE_BIN)).sndr_db > 200


def test_dc_is_left_out():
    rng = np.random.default_rng(9)
    tone = sine(TONE_BIN) + rng.normal(0.0, 1e-3, POINTS)
    plain = spectrum.analyse(tone)
    offset = spectrum.analyse(tone + 0.2)
    assert offset.sndr_db == pytest.approx(plain.sndr_db, abs=0.01)
    assert offset.dc_fs - plain.dc_fs == pytest.approx(0.2, abs=1e-9)


def test_noise_past_the_band_edge_is_not_counted():
    rng = np.random.default_rng(10)
    tone = sine(TONE_BIN) + rng.normal(0.0, 1e-3, POINTS)
    whole = spectrum.analyse(tone)
    half = spectrum.analyse(tone, band_hz=spectrum.CLOCK_HZ / spectrum.DECIMATION / 4)
    assert half.sndr_db - whole.sndr_db == pytest.approx(3.0, abs=0.3)


# LARGEST TONE

@pytest.mark.parametrize("amplitudes, expected", [((0.4, 0.2), 300), ((0.2, 0.4), 600)])
def test_largest_of_two_tones_is_the_signal(amplitudes, expected):
    samples = sine(300, amplitudes[0]) + sine(600, amplitudes[1], phase=1.1)
    result = spectrum.analyse(samples)
    assert result.tone_bin == expected
    assert result.sndr_db == pytest.approx(6.02, abs=0.05)


def test_tone_in_another_bin_than_expected_fails():
    with pytest.raises(spectrum.SpectrumError, match="bin 300"):
        spectrum.analyse(sine(300), tone_bin=TONE_BIN)


# DECIMATION

def test_sinc3_taps():
    taps = spectrum.sinc3_taps()
    assert taps.size == 3 * 128 - 2
    assert np.sum(taps) == pytest.approx(1.0)
    assert taps[0] == pytest.approx(1 / 128 ** 3)
    assert np.argmax(taps) in (190, 191)


def test_decimation_keeps_only_whole_filter_spans():
    bits = np.ones((8192 + 2) * 128)
    decimated = spectrum.decimate(bits)
    assert decimated.size == 8192
    assert np.allclose(decimated, 1.0)


def test_decimation_droop_is_sinc_cubed():
    clocks = 1026 * 128
    cycles = 97
    n = np.arange(clocks)
    decimated = spectrum.decimate(np.cos(2 * np.pi * cycles * n / (1024 * 128)))
    frequency = cycles / (1024 * 128)
    droop = (np.sin(np.pi * frequency * 128) / (128 * np.sin(np.pi * frequency))) ** 3
    result = spectrum.analyse(decimated, points=1024)
    assert result.tone_bin == cycles
    assert result.signal_dbfs == pytest.approx(20 * np.log10(droop), abs=0.01)
    assert 20 * np.log10(droop) == pytest.approx(-0.386, abs=0.001)


def test_clock_rate_alternation_vanishes():
    bits = np.tile([1.0, -1.0], 1000)
    assert np.allclose(spectrum.decimate(bits), 0.0)


# POLARITY

def test_inverted_bitstream_keeps_the_sndr_and_flips_phase_and_dc(tmp_path):
    period = 1024 * 128
    bits = second_order_bits(1026 * 128, 107, period, offset=0.05)
    straight = spectrum.analyse(spectrum.decimate(bits), points=1024, tone_bin=107)
    inverted = spectrum.analyse(spectrum.decimate(-bits), points=1024, tone_bin=107)

    assert straight.sndr_db > 60
    assert inverted.sndr_db == pytest.approx(straight.sndr_db, abs=1e-9)
    assert straight.dc_fs == pytest.approx(0.05, abs=0.002)
    assert inverted.dc_fs == pytest.approx(-straight.dc_fs, abs=1e-12)
    turn = (inverted.tone_phase_deg - straight.tone_phase_deg) % 360
    assert turn == pytest.approx(180, abs=1e-6)

    path = write_bits(tmp_path / "bits.txt", bits)
    from_file = spectrum.analyse(spectrum.decimate(spectrum.read_bits(path)), points=1024)
    assert from_file.sndr_db == pytest.approx(straight.sndr_db, abs=1e-9)


# BITSTREAM FILE

def test_file_reads_ones_as_plus_one(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("clocks 5\n110\n10\n")
    assert list(spectrum.read_bits(path)) == [1.0, 1.0, -1.0, 1.0, -1.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="no bitstream file"):
        spectrum.read_bits(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "clocks N"),
    ("clocks\n0101\n", "clocks N"),
    ("clock 4\n0101\n", "clocks N"),
    ("clocks 4", "clocks N"),
    ("clocks -4\n0101\n", "clocks N"),
    ("clocks 4\n01x1\n", "'x' at bit 2"),
    ("clocks 4\n0121\n", "'2' at bit 2"),
    ("clocks 4\n01 1\n", "' ' at bit 2"),
    ("clocks 0\n", "no bits"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(spectrum.SpectrumError, match=message):
        spectrum.read_bits(path)


def test_truncated_file_fails(tmp_path):
    path = write_bits(tmp_path / "bits.txt", np.ones(1000))
    text = path.read_text()
    path.write_text(text[:-100])
    with pytest.raises(spectrum.SpectrumError, match="header says 1000"):
        spectrum.read_bits(path)


def test_file_longer_than_its_header_fails(tmp_path):
    path = write_bits(tmp_path / "bits.txt", np.ones(1000), count=999)
    with pytest.raises(spectrum.SpectrumError, match="1000 bits, its header says 999"):
        spectrum.read_bits(path)


def test_too_few_samples_fail():
    with pytest.raises(spectrum.SpectrumError, match="fewer than the 8192"):
        spectrum.analyse(np.zeros(8000))
    with pytest.raises(spectrum.SpectrumError, match="fewer than the filter"):
        spectrum.decimate(np.ones(300))


def test_command_prints_the_sndr(tmp_path, capsys):
    bits = second_order_bits(1026 * 128, 107, 1024 * 128)
    path = write_bits(tmp_path / "bits.txt", bits)
    assert spectrum.main([str(path), "--points", "1024", "--tone-bin", "107"]) == 0
    expected = spectrum.analyse(spectrum.decimate(bits), points=1024).sndr_db
    assert f"sndr_db = {expected:.3f}\n" in capsys.readouterr().out

    assert spectrum.main([str(path), "--tone-bin", "107"]) == 1
    assert "fewer than the 8192" in capsys.readouterr().err
    assert spectrum.main([str(path), "--points", "1024", "--tone-bin", "108"]) == 1
    assert spectrum.main([str(tmp_path / "absent.txt")]) == 1


# PLOT

def test_plot_of_a_bitstream(tmp_path):
    from si_dsm import model_plots

    rng = np.random.default_rng(11)
    clocks = (8192 + 2) * 128
    bits = np.where(rng.random(clocks) < 0.5, 1.0, -1.0)
    path = write_bits(tmp_path / "bits.txt", bits)
    output = tmp_path / "spectrum.png"
    assert model_plots.main([str(output), "--bits", str(path)]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    short = write_bits(tmp_path / "short.txt", bits[:100000])
    assert model_plots.main([str(tmp_path / "short.png"), "--bits", str(short)]) == 1
    assert model_plots.main([str(tmp_path / "absent.png"), "--bits", str(tmp_path / "absent.txt")]) == 1
