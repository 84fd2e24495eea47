import numpy as np
import pytest

from lyspod import channel

# RC KNOWN ANSWER
# 50 Ohm source, 50 Ohm series, 3 pF shunt, 50 Ohm load: S21 = (2/3) / (1 + j w tau), tau = 100 ps
TAU = 100e-12
GAIN = 1 / 3
RC_DECK = """rc low-pass between 50 Ohm ports
Vsrc src 0 {source}
Rsrc src p1 50
Rseries p1 p2 50
Cshunt p2 0 3p
Rload p2 0 50
.control
{analysis}
set filetype=ascii
write out.raw v(src) v(p1) v(p2)
.endc
.end
"""
AMPLITUDE = 1.0
WIDTH = 125e-12
EDGE = 20e-12
START = 100e-12
TOLERANCE = 0.03


def rc_s21(freq):
    return 2 * GAIN / (1 + 2j * np.pi * freq * TAU)


def rc_pulse(time):
    def ramp(t):
        t = np.maximum(t, 0.0)
        return GAIN * (t - TAU * (1 - np.exp(-t / TAU)))

    t = np.asarray(time) - START
    return AMPLITUDE / EDGE * (ramp(t) - ramp(t - EDGE) - ramp(t - WIDTH) + ramp(t - WIDTH - EDGE))


def run_rc(tmp_path, analysis, source):
    channel.run_ngspice(RC_DECK.format(analysis=analysis, source=source), tmp_path, "rc")
    return channel.read_raw(tmp_path / "out.raw")


def write_raw(path, names, rows, flags="real", points=None):
    lines = ["Title: test", "Plotname: test", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
             "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    lines.append("Values:")
    for i, row in enumerate(rows):
        lines.append(f" {i}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


# S21

def test_rc_s21_matches_closed_form(tmp_path):
    raw = run_rc(tmp_path, "ac lin 401 0 20G", "dc 0 ac 1")
    freq = raw["frequency"].real
    response = channel.s21(raw["v(src)"], raw["v(p2)"])

    assert np.max(np.abs(response - rc_s21(freq))) < 1e-6
    pole = 1 / (2 * np.pi * TAU)
    assert channel.loss_db(freq, rc_s21(freq), pole) == pytest.approx(20 * np.log10(1.5 * np.sqrt(2)), abs=0.02)


def test_rc_s21_catches_wrong_port_and_scale(tmp_path):
    raw = run_rc(tmp_path, "ac lin 401 0 20G", "dc 0 ac 1")
    freq = raw["frequency"].real
    expected = rc_s21(freq)

    wrong_port = channel.s21(raw["v(src)"], raw["v(p1)"])
    assert np.max(np.abs(wrong_port - expected)) > 0.1
    reversed_ratio = channel.s21(raw["v(p2)"], raw["v(src)"])
    assert np.max(np.abs(reversed_ratio - expected)) > 0.1
    doubled = 2 * channel.s21(raw["v(src)"], raw["v(p2)"])
    assert np.max(np.abs(doubled - expected)) > 0.1


def test_loss_outside_sweep_fails():
    freq = np.linspace(0, 1e9, 11)
    with pytest.raises(ValueError, match="outside the sweep"):
        channel.loss_db(freq, np.ones(11), 4e9)


# PULSE RESPONSE

def test_ifft_pulse_matches_closed_form():
    freq = np.linspace(0, 100e9, 4001)
    time, value = channel.pulse_response(freq, rc_s21(freq), AMPLITUDE, WIDTH, EDGE, START, 0.5e-12)

    assert channel.pulse_mismatch(time, rc_pulse(time), time, value, 0, 2e-9) < 0.01
    peak = time[np.argmax(value)]
    assert START + WIDTH < peak < START + WIDTH + EDGE + 5e-12


def test_transient_pulse_matches_closed_form(tmp_path):
    corners = channel.trapezoid_points(AMPLITUDE, WIDTH, EDGE, START)
    source = "pwl(" + " ".join(f"{t:g} {v:g}" for t, v in corners) + ")"
    raw = run_rc(tmp_path, "tran 0.5p 2n 0 0.5p", source)
    channel.check_end(raw["time"], 2e-9)
    time = np.linspace(0, 2e-9, 2001)

    assert channel.pulse_mismatch(time, rc_pulse(time), raw["time"], raw["v(p2)"], 0, 2e-9) < 0.01


def test_pulse_tolerance_catches_scale_shift_and_sign():
    time = np.linspace(0, 2e-9, 4001)
    reference = rc_pulse(time)

    assert channel.pulse_mismatch(time, reference, time, reference, 0, 2e-9) == 0.0
    assert channel.pulse_mismatch(time, reference, time, 2 * reference, 0, 2e-9) > TOLERANCE
    assert channel.pulse_mismatch(time, reference, time, 0.5 * reference, 0, 2e-9) > TOLERANCE
    assert channel.pulse_mismatch(time, reference, time + 125e-12, reference, 0.2e-9, 2e-9) > TOLERANCE
    assert channel.pulse_mismatch(time, reference, time - 125e-12, reference, 0, 1.8e-9) > TOLERANCE
    assert channel.pulse_mismatch(time, reference, time, -reference, 0, 2e-9) > TOLERANCE


def test_pulse_needs_uniform_sweep_from_zero():
    with pytest.raises(ValueError, match="start at 0 Hz"):
        channel.pulse_response(np.linspace(1e6, 1e9, 11), np.ones(11), 1, WIDTH, EDGE, START)
    freq = np.concatenate([np.linspace(0, 1e9, 11), [1.5e9]])
    with pytest.raises(ValueError, match="not uniform"):
        channel.pulse_response(freq, np.ones(12), 1, WIDTH, EDGE, START)


# BAD OUTPUT

def test_missing_raw_fails(tmp_path):
    with pytest.raises(channel.NgspiceOutputError, match="no ngspice output"):
        channel.read_raw(tmp_path / "absent.raw")


def test_missing_vector_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "v(x)"], [[0, 1], [1e-12, 2]])
    raw = channel.read_raw(path)
    assert raw["v(x)"].tolist() == [1.0, 2.0]
    with pytest.raises(channel.NgspiceOutputError, match="no vector v\\(out\\)"):
        channel.vector(raw, "v(out)")


def test_garbled_value_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "v(x)"], [[0, 1], [1e-12, "1.2.3"]])
    with pytest.raises(channel.NgspiceOutputError, match="garbled value"):
        channel.read_raw(path)


def test_truncated_raw_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "v(x)"], [[0, 1], [1e-12, 2]], points=5)
    with pytest.raises(channel.NgspiceOutputError, match="2 of 5 points"):
        channel.read_raw(path)


def test_text_without_values_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Circuit: something else\nnot a raw file\n")
    with pytest.raises(channel.NgspiceOutputError, match="no Values section"):
        channel.read_raw(path)


def test_failed_deck_fails(tmp_path):
    with pytest.raises(channel.NgspiceOutputError):
        channel.run_ngspice("broken deck\nXmissing a b nosuchcell\n.control\nop\n.endc\n.end\n", tmp_path)


def test_short_transient_fails():
    with pytest.raises(channel.NgspiceOutputError, match="stopped at"):
        channel.check_end(np.array([0.0, 1e-9]), 2e-9)
