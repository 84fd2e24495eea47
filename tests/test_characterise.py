from pathlib import Path

import pytest

from lyspod.characterise import delay_columns, shifted_header
from lyspod.chardecks import Blocks, launch
from lyspod.errors import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def test_header_shift_changes_only_temp_and_vdd():
    text = (CASES / "char_header_tt.spice").read_text()
    hot = shifted_header(text, temp=45)
    low = shifted_header(text, vdd=0.69)
    assert ".temp 45" in hot and ".param vdd=0.7" in hot
    assert ".param vdd=0.69" in low and ".temp 25" in low
    assert ".param rscale=1.0" in hot and ".param rscale=1.0" in low


def test_header_without_temperature_fails():
    with pytest.raises(MeasureError, match="temp"):
        shifted_header((CASES / "char_header_notemp.spice").read_text(), temp=45)


def test_delay_columns_from_rows_are_relative_to_code_zero():
    rise, fall = delay_columns([(1, 402e-12, 398e-12), (0, 400e-12, 397e-12), (2, 405e-12, 401e-12)])
    assert rise == pytest.approx([0.0, 2e-12, 5e-12])
    assert fall == pytest.approx([0.0, 1e-12, 4e-12])


def test_delay_columns_from_a_mapping():
    rise, fall = delay_columns({"rise": [0.0, 3e-12], "fall": [0.0, 2e-12]})
    assert rise == pytest.approx([0.0, 3e-12])
    assert fall == pytest.approx([0.0, 2e-12])


@pytest.mark.parametrize("table", [[(0, 1e-12, 1e-12), (2, 2e-12, 2e-12)],
                                   {"rise": [0.0, 1e-12], "fall": [0.0]},
                                   {"rise": [0.0, float("nan")], "fall": [0.0, 1e-12]}])
def test_garbled_delay_table_fails(table):
    with pytest.raises(MeasureError):
        delay_columns(table)


def test_launch_is_the_bit_grid_from_the_first_clock_edge():
    assert launch(8) - launch(0) == pytest.approx(1e-9)
    assert launch(1) - launch(0) == pytest.approx(125e-12)


def test_trim_zero_follows_the_sampler_port_list(tmp_path):
    five = tmp_path / "five.sp"
    five.write_text(".subckt rx_sampler inp inn clk trim0 trim1 trim2 trim3 trim4 q qb vdd vss\n.ends\n")
    seven = tmp_path / "seven.sp"
    seven.write_text(".subckt rx_sampler inp inn clk trim0 trim1 trim2 trim3\n+ trim4 trim5 trim6 q qb vdd vss\n.ends\n")
    assert Blocks(five).trim_zero() == 16
    assert Blocks(seven).trim_zero() == 64
    assert Blocks(seven).trim_width() == 7


def test_delay_items_run_in_a_folder_of_their_own(tmp_path, monkeypatch):
    from types import SimpleNamespace

    from lyspod import characterise

    seen = []

    def delay_table(corner, folder):
        # the delay bench writes its .spiceinit there first, so the folder must exist
        assert folder.is_dir()
        seen.append(folder)
        return {"rise": [0.0, 2e-12, 5e-12], "fall": [0.0, 1e-12, 4e-12]}

    fake = SimpleNamespace(delay_table=delay_table, first_pulse_loss=lambda corner, folder: 0.4e-12)
    monkeypatch.setattr(characterise.importlib, "import_module", lambda name: fake)
    work = characterise.Characterisation.__new__(characterise.Characterisation)
    work.corner, work.folder, work.items = None, tmp_path / "run", characterise.Items()
    work.delay_items()
    assert seen == [tmp_path / "run" / "delaybench"]
    assert work.items["dly_rise_2"] == (pytest.approx(5e-12), "delaybench")
    assert work.items["n_dly"] == (3, "delaybench")
    assert work.items["first_pulse_loss"][0] == pytest.approx(0.4e-12)


def test_drift_tail_follows_the_slowest_nominal_edge():
    from lyspod.characterise import DRIFT_TAIL_MARGIN, drift_tail

    assert drift_tail([0.52e-9, 0.55e-9, 0.53e-9]) == pytest.approx(0.55e-9 + DRIFT_TAIL_MARGIN)
    assert drift_tail([0.55e-9, 0.52e-9]) == pytest.approx(0.55e-9 + DRIFT_TAIL_MARGIN)
    # a slow whole line at a high code sets the tail beyond the nominal run's own
    assert drift_tail([1.4e-9, 0.5e-9]) == pytest.approx(1.4e-9 + DRIFT_TAIL_MARGIN)


@pytest.mark.parametrize("arrivals", [[], [0.5e-9, float("nan")], [-0.1e-9, 0.5e-9]])
def test_drift_tail_without_sensible_arrivals_fails(arrivals):
    from lyspod.characterise import drift_tail

    with pytest.raises(MeasureError):
        drift_tail(arrivals)


def test_sampler_decks_keep_the_fine_step():
    # thresholds moved by 0.75 mV at 2 ps, so the sampler decks must not follow the transmit decks
    from lyspod import chardecks

    copies = [{"kind": "sampler", "code": 64, "first": 0.01, "second": 0.01}]
    text, _, _, stop = chardecks.sampler_deck("h", ROOT / "spice" / "rx_sampler.sp", 0.5, copies, edges=2)
    words = next(line for line in text.splitlines() if line.startswith(".tran")).split()
    assert float(words[1]) == pytest.approx(1e-12) == chardecks.SAMPLER_STEP
    assert float(words[2]) >= stop * (1 - 1e-9) and chardecks.TX_STEP == pytest.approx(2e-12)


# DRIFT BY CODE

def strobe_found(jitter=0.0):
    import numpy as np
    edges = 6
    sent = 1.5e-9 + 125e-12 * np.arange(edges)
    sign = np.array([1, -1] * 3)
    wobble = jitter * np.array([0.0, 1.0, -1.0, 2.0, -2.0, 0.0])
    return {"pad_tx": (sent, sign),
            "v(tap7)": (sent + 300e-12 + wobble, sign),
            "v(clk)": (sent + 700e-12 + wobble, sign),
            "v(tap5)": (sent + 250e-12, sign),
            "v(clk_t5)": ((sent + 750e-12 + wobble)[:5], sign[:5])}


def test_strobe_delays_refer_every_code_to_tap_seven():
    from lyspod.characterise import strobe_delays
    delays = strobe_delays(strobe_found(), [2, 3, 4], {5: 64})
    # code 0: 700 ps from the pads; code 64: 300 ps of spine to tap 7 and 500 ps of its own line
    assert delays == {0: pytest.approx(700e-12), 64: pytest.approx(800e-12)}
    wobbled = strobe_delays(strobe_found(jitter=1e-12), [2, 3, 4], {5: 64})
    assert wobbled[0] == pytest.approx(700e-12 - 1e-12 / 3)


@pytest.mark.parametrize("steady, branches, message", [
    ([4, 5, 6], {}, "outside"),
    ([3, 4, 5], {5: 64}, "outside the train at tap 5"),
    ([2, 3], {4: 64}, "no train"),
    ([], {}, "outside"),
])
def test_strobe_delays_without_their_edges_fail(steady, branches, message):
    from lyspod.characterise import strobe_delays
    with pytest.raises(MeasureError, match=message):
        strobe_delays(strobe_found(), steady, branches)


def data_edge(pad_low=0.37, high=0.7, pad_mid=1.10e-9, output_cross=1.35e-9):
    import numpy as np
    t = np.linspace(0.0, 2e-9, 4001)
    launch = np.clip((t - 0.95e-9) / 20e-12, 0.0, 1.0) * 0.7
    pad = pad_low + (high - pad_low) * np.clip((t - pad_mid) / 30e-12 + 0.5, 0.0, 1.0)
    differential = 0.1 * np.tanh((t - output_cross) / 20e-12)
    return t, launch, pad, differential


def test_pad_to_output_known_delay():
    from lyspod.characterise import pad_to_output
    t, launch, pad, differential = data_edge()
    assert pad_to_output(t, launch, pad, differential, 0.5e-9, 0.35, 0.7) == pytest.approx(250e-12, abs=0.5e-12)
    t, launch, pad, differential = data_edge(pad_mid=1.2e-9)
    assert pad_to_output(t, launch, pad, differential, 0.5e-9, 0.35, 0.7) == pytest.approx(150e-12, abs=0.5e-12)


def test_pad_to_output_without_a_rise_fails():
    from lyspod.characterise import pad_to_output
    t, launch, pad, differential = data_edge()
    with pytest.raises(MeasureError):
        pad_to_output(t, launch, pad, differential, 0.5e-9, 0.35, 0.3)
    with pytest.raises(MeasureError):
        pad_to_output(t, launch, pad, -differential, 0.5e-9, 0.35, 0.7)
    with pytest.raises(MeasureError):
        pad_to_output(t, launch, pad, differential, 1.9e-9, 0.35, 0.7)


def test_levels_deck_source_stepping_only_when_asked():
    from lyspod import chardecks
    plain = chardecks.levels_deck("h.spice", "n.spice", 40, 40, 0.77)
    stepped = chardecks.levels_deck("h.spice", "n.spice", 40, 40, 0.77, source_stepping=True)
    assert "gminsteps" not in plain
    lines = stepped.splitlines()
    assert lines.index("option gminsteps=0") < lines.index("op")
    assert plain.replace("option gminsteps=0\n", "") == stepped.replace("option gminsteps=0\n", "")
