# ------------------------------------------------------------------------------
# test_channel.py   channel bench and response function tests
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "channel.py"
sys.path.insert(0, str(BENCH.parent))
import channel  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SECTIONS = ROOT / "tests" / "cases" / "channel_sections.sp"
STRIPLINE = ROOT / "tests" / "cases" / "channel_stripline.sp"
UI = 62.5e-12


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

@pytest.fixture
def signoff_env(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(f"* tt corner\n"
                      f".include {PDK_ROOT}/asap7/models/ngspice/7nm_TT.pm\n"
                      f".temp 25\n"
                      f".param vdd=0.7 rscale=1.0 cscale=1.0 wl=1\n")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text("* no IP cells\n")
    env = dict(os.environ)
    env.update(SIGNOFF_DIR=str(tmp_path / "run"),
               SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(netlist))
    return env


def run_bench(env, *args):
    return subprocess.run([sys.executable, str(BENCH), *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def known_channel(tmp_path, name, body):
    """A stand-in channel with the real pad_esd and far_term around it."""
    path = tmp_path / f"{name}.sp"
    path.write_text(f".include {channel.CHANNEL_FILE}\n"
                    f".subckt {name} inp inn outp outn\n{body}\n.ends {name}\n")
    return path


TLINE = ("Tp inp 0 outp 0 z0=50 td=500p\n"
         "Tn inn 0 outn 0 z0=50 td=500p")

# Matched T attenuator of exactly 6.0 dB in 50 ohm
GAIN = 10 ** (6.0 / 20)
SERIES = 50 * (GAIN - 1) / (GAIN + 1)
SHUNT = 2 * 50 * GAIN / (GAIN ** 2 - 1)
ATTENUATOR = "\n".join(f"R1{side} in{side} m{side} {SERIES:.6f}\n"
                       f"R2{side} m{side} 0 {SHUNT:.6f}\n"
                       f"R3{side} m{side} out{side} {SERIES:.6f}" for side in "pn")


# ------------------------------------------------------------------------------
# Pulse response against the FFT of S21
# ------------------------------------------------------------------------------
# The transient pulse is a trapezoid with edges of dt, so its spectrum is the
# product of two sinc functions. The AC sources are +1 and -1 V, so the
# transfer to the differential far-end voltage from the 1 V source is S21/2.

def pulse_and_ifft(tmp_path, span, period, channel_file=channel.CHANNEL_FILE):
    """Transient pulse response and the same pulse through the FFT of S21."""
    dt = 0.5e-12
    t, v = channel.pulse_response(UI, dt, span, pads=True, folder=tmp_path / "tran",
                                  channel_file=channel_file)

    df = 1 / period
    freqs = np.arange(1, int(round(100e9 / df)) + 1) * df
    response = channel.s21(freqs, pads=True, folder=tmp_path / "ac", channel_file=channel_file)
    response_dc = channel.s21([1e3], pads=True, folder=tmp_path / "dc", channel_file=channel_file)

    points = int(round(period / dt))
    grid = np.arange(points // 2 + 1) * df
    transfer = np.zeros(grid.size, dtype=complex)
    transfer[0] = response_dc[0].real / 2
    transfer[1:freqs.size + 1] = response / 2
    pulse = UI * np.sinc(grid * UI) * np.sinc(grid * dt) * np.exp(-1j * np.pi * grid * (UI + dt))
    v_fft = np.fft.irfft(transfer * pulse, points)[:t.size] * points * df
    return t, v, v_fft


def test_pulse_response_matches_ifft_of_s21(tmp_path):
    t, v, v_fft = pulse_and_ifft(tmp_path, 4e-9, 16e-9)

    peak = v.max()
    assert v_fft.max() == pytest.approx(peak, rel=0.03)
    assert abs(t[v.argmax()] - t[v_fft.argmax()]) <= 2e-12
    assert np.abs(v - v_fft).max() <= 0.01 * peak

    # sanity of the stimulus: a lossy channel passes well under half the pulse
    assert 0.05 < peak < 0.5


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------
# A step and the same step one UI later make the pulse, and the settled level
# is the divider of 2 x 50 ohm source, 2 x 1.8 ohm of copper and 100 ohm load.

def test_step_response_settles_and_makes_the_pulse(tmp_path):
    dt = 0.5e-12
    span = 4e-9
    t, step = channel.step_response(tmp_path / "step", dt, span)
    _, pulse = channel.pulse_response(UI, dt, span, folder=tmp_path / "pulse")

    assert t[1] - t[0] == pytest.approx(dt)
    assert step[-1] == pytest.approx(100 / (100 + 100 + 2 * 5 * 0.36), rel=0.005)
    assert np.abs(step[t < 0.4e-9]).max() < 1e-3

    shift = int(round(UI / dt))
    built = step.copy()
    built[shift:] -= step[:-shift]
    assert np.abs(built - pulse).max() <= 0.002 * pulse.max()

    half = t[np.argmax(step > step[-1] / 2)]
    assert 0.45e-9 < half < 0.65e-9


def test_step_response_of_a_lossless_line(tmp_path):
    path = known_channel(tmp_path, "known_line", TLINE)
    t, step = channel.step_response(tmp_path / "step", 1e-12, 2e-9, pads=False,
                                    channel_file=path, subckt="known_line")
    assert step[-1] == pytest.approx(0.5, abs=0.002)
    half = t[np.argmax(step > 0.25)]
    assert half == pytest.approx(500.5e-12, abs=1.5e-12)


def test_step_response_bad_span_fails(tmp_path):
    with pytest.raises(ValueError):
        channel.step_response(tmp_path, 1e-12, 0.5e-12)


# ------------------------------------------------------------------------------
# Image impedance
# ------------------------------------------------------------------------------

BAND = np.array([1e9, 2e9, 4e9, 6e9, 8e9])


def test_image_impedance_of_lc_section(tmp_path):
    omega = 2 * np.pi * BAND
    expected = 50 / np.sqrt(1 - omega ** 2 * 0.5e-9 * 0.2e-12 / 4)
    image = channel.image_impedance(BAND, tmp_path, SECTIONS, "known_lc")
    assert image.real == pytest.approx(expected, rel=0.002)
    assert np.abs(image.imag).max() < 0.1
    assert abs(image[-1]) == pytest.approx(51.66, abs=0.02)


@pytest.mark.parametrize("subckt, ohms", [("known_t50", 50.0), ("known_t100", 100.0)])
def test_image_impedance_of_attenuator(tmp_path, subckt, ohms):
    image = channel.image_impedance([1e9, 8e9], tmp_path, SECTIONS, subckt)
    assert image.real == pytest.approx([ohms, ohms], rel=1e-4)


def test_channel_section_is_fifty_ohm_in_band(tmp_path):
    band = np.linspace(1e9, 8e9, 15)
    image = np.abs(channel.image_impedance(band, tmp_path))
    assert image.min() >= 47.5
    assert image.max() <= 52.5


def test_image_impedance_of_unknown_section_fails(tmp_path):
    with pytest.raises(channel.SimulationError):
        channel.image_impedance(BAND, tmp_path, SECTIONS, "no_such_section")


# ------------------------------------------------------------------------------
# Loss figures with a known answer
# ------------------------------------------------------------------------------

def test_lossless_line_reads_zero_loss(tmp_path, signoff_env):
    path = known_channel(tmp_path, "known_line", TLINE)
    values = figures(run_bench(signoff_env, "--channel", str(path), "--subckt", "known_line"))
    for name in ("loss_db", "loss_db_1g", "loss_db_4g", "loss_db_16g"):
        assert values[name] == pytest.approx(0.0, abs=0.05), name
    assert values["delay_ps"] == pytest.approx(500.0, abs=1.0)

    response = channel.s21([1e9, 8e9], folder=tmp_path / "ac", channel_file=path,
                           subckt="known_line")
    assert np.abs(response) == pytest.approx(1.0, abs=0.006)


def test_six_db_attenuator_reads_six_db(tmp_path, signoff_env):
    path = known_channel(tmp_path, "known_pad", ATTENUATOR)
    values = figures(run_bench(signoff_env, "--channel", str(path), "--subckt", "known_pad"))
    for name in ("loss_db", "loss_db_1g", "loss_db_4g", "loss_db_16g"):
        assert values[name] == pytest.approx(6.0, abs=0.05), name

    response = channel.s21([8e9], folder=tmp_path / "ac", channel_file=path,
                           subckt="known_pad")
    assert abs(response[0]) == pytest.approx(1 / GAIN, rel=0.006)


def test_channel_bench_figures(signoff_env):
    values = figures(run_bench(signoff_env))
    assert 13.5 <= values["loss_db"] <= 14.5
    assert values["loss_db_pads"] > values["loss_db"]
    assert 47.5 <= values["zimage_min_ohm"] <= values["zimage_max_ohm"] <= 52.5
    assert values["delay_ps"] == pytest.approx(500, abs=25)


# ------------------------------------------------------------------------------
# Held-out stripline
# ------------------------------------------------------------------------------
# A 50 ohm stripline of about 2.5 ns with a connector two thirds along, for
# the benches' channel choice. Its pulse takes about 2.5 ns to arrive and the
# reflection between connector and far pad 1.7 ns more, so the transient runs
# 8 ns and the S21 grid is 32 ns long.

def test_stripline_loss_at_8_ghz(tmp_path):
    response = channel.s21([1e9, 8e9], folder=tmp_path, channel_file=STRIPLINE)
    loss = -20 * np.log10(np.abs(response))
    assert loss[1] == pytest.approx(14.0, abs=0.2)
    assert loss[0] < loss[1] / 4


def test_stripline_image_impedance(tmp_path):
    image = np.abs(channel.image_impedance(np.linspace(1e9, 8e9, 15), tmp_path, STRIPLINE))
    assert image.min() >= 47.5
    assert image.max() <= 52.5


def test_stripline_pulse_matches_ifft_of_s21(tmp_path):
    t, v, v_fft = pulse_and_ifft(tmp_path, 8e-9, 32e-9, STRIPLINE)
    peak = v.max()
    assert 2.4e-9 < t[v.argmax()] < 2.7e-9
    assert v_fft.max() == pytest.approx(peak, rel=0.03)
    assert abs(t[v.argmax()] - t[v_fft.argmax()]) <= 2e-12
    assert np.abs(v - v_fft).max() <= 0.01 * peak
    assert 0.05 < peak < 0.5


def test_stripline_bench_figures(signoff_env):
    values = figures(run_bench(signoff_env, "--channel", str(STRIPLINE)))
    assert values["loss_db"] == pytest.approx(14.0, abs=0.2)
    assert values["delay_ps"] == pytest.approx(2500, abs=50)
    assert 47.5 <= values["zimage_min_ohm"] <= values["zimage_max_ohm"] <= 52.5


# ------------------------------------------------------------------------------
# Latency and channel choice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("delay", [500e-12, 5e-9])
def test_latency_of_a_lossless_line(tmp_path, delay):
    # 5 ns needs two doublings of the first span
    path = known_channel(tmp_path, "known_line", TLINE.replace("500p", f"{delay * 1e12:.0f}p"))
    latency, t, step = channel.step_latency(tmp_path / "step", 1e-12, pads=False,
                                            channel_file=path, subckt="known_line")
    assert latency == pytest.approx(delay, abs=1e-12)
    assert t[-1] >= delay
    assert step[-1] == pytest.approx(0.5, abs=0.002)


def test_latency_of_the_stripline_and_the_project_channel(tmp_path):
    long, _, _ = channel.step_latency(tmp_path / "strip", 2.5e-12, channel_file=STRIPLINE)
    short, _, _ = channel.step_latency(tmp_path / "project", 2.5e-12)
    assert 2.45e-9 < long < 2.65e-9
    assert 0.45e-9 < short < 0.65e-9


def test_latency_of_a_blocking_channel_fails(tmp_path):
    path = known_channel(tmp_path, "blocked", "Cp inp outp 1p\nCn inn outn 1p")
    with pytest.raises(channel.SimulationError):
        channel.step_latency(tmp_path / "step", 2.5e-12, pads=False, channel_file=path,
                             subckt="blocked")


def test_channel_in_use(monkeypatch, tmp_path):
    monkeypatch.delenv(channel.CHANNEL_VARIABLE, raising=False)
    assert channel.channel_in_use() == channel.CHANNEL_FILE
    monkeypatch.setenv(channel.CHANNEL_VARIABLE, "tests/cases/channel_stripline.sp")
    assert channel.channel_in_use() == STRIPLINE
    monkeypatch.setenv(channel.CHANNEL_VARIABLE, str(tmp_path / "absent.sp"))
    with pytest.raises(channel.SimulationError):
        channel.channel_in_use()


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def assert_fails(result):
    assert result.returncode != 0
    assert result.stderr.strip().count("\n") == 0, result.stderr
    assert not re.search(r"^\w+ = ", result.stdout, re.MULTILINE)


def test_missing_channel_file_fails(tmp_path, signoff_env):
    assert_fails(run_bench(signoff_env, "--channel", str(tmp_path / "absent.sp")))


def test_unknown_subcircuit_fails(tmp_path, signoff_env):
    path = known_channel(tmp_path, "broken", "Xp inp outp no_such_cell\nRn inn outn 1")
    assert_fails(run_bench(signoff_env, "--channel", str(path), "--subckt", "broken"))


def test_malformed_element_fails(tmp_path, signoff_env):
    # ngspice drops this resistor with a warning and would still simulate
    path = known_channel(tmp_path, "broken", "Rp inp outp\nRn inn outn 1")
    assert_fails(run_bench(signoff_env, "--channel", str(path), "--subckt", "broken"))


@pytest.mark.parametrize("variable", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_missing_signoff_file_fails(tmp_path, signoff_env, variable):
    signoff_env[variable] = str(tmp_path / "absent.sp")
    assert_fails(run_bench(signoff_env))


def test_unset_signoff_file_fails(signoff_env):
    del signoff_env["SIGNOFF_HEADER"]
    assert_fails(run_bench(signoff_env))
