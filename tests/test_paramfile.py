import math
from pathlib import Path

import pytest

from lyspod import paramfile
from lyspod.paramfile import ParamFileError

CASES = Path(__file__).parent / "cases"


def complete_items():
    items = {key: (0.5, "bench") for key in paramfile.SCALARS}
    items[paramfile.DRIFT_COUNT] = (2, "drift")
    for table in paramfile.DRIFT:
        items.update({f"{table}_{index}": (64.0 * index, "drift") for index in range(2)})
    items["strobe_polarity"] = (1, "strobe")
    for table, count in paramfile.FIXED_TABLES.items():
        items.update({f"{table}_{index}": (1.0e-3 * index, "bench") for index in range(count)})
    for count_key, tables in paramfile.COUNTED_TABLES.items():
        items[count_key] = (3, "bench")
        for table in tables:
            items.update({f"{table}_{index}": (-2.5e-12 * (index + 1), "bench") for index in range(3)})
    return items


def test_round_trip_keeps_every_value_and_bench(tmp_path):
    items = complete_items()
    items["pre_pole_re_1"] = (-1.2345678912e10, "preamp")
    path = tmp_path / "tt.txt"
    paramfile.write(path, "tt", items, ["made by a test"])
    lines = path.read_text().splitlines()
    assert lines[0] == paramfile.TITLE
    assert lines[1] == "corner tt"
    values, benches = paramfile.read(path, "tt")
    assert set(values) == set(items)
    for key, (value, bench) in items.items():
        assert values[key] == pytest.approx(value, rel=1e-8)
        assert benches[key] == bench
    assert paramfile.table(values, "pre_pole_re")[1] == pytest.approx(-1.2345678912e10, rel=1e-8)


def test_reader_refuses_another_corner(tmp_path):
    path = tmp_path / "tt.txt"
    paramfile.write(path, "tt", complete_items())
    with pytest.raises(ParamFileError, match="corner"):
        paramfile.read(path, "ss_hot")


def test_reader_refuses_a_missing_key(tmp_path):
    path = tmp_path / "tt.txt"
    paramfile.write(path, "tt", complete_items())
    lines = [line for line in path.read_text().splitlines() if not line.startswith("vref_tau ")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ParamFileError, match="vref_tau"):
        paramfile.read(path, "tt")


def test_reader_refuses_a_short_counted_table(tmp_path):
    path = tmp_path / "tt.txt"
    paramfile.write(path, "tt", complete_items())
    lines = [line for line in path.read_text().splitlines() if not line.startswith("edge_rise_2 ")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ParamFileError, match="edge_rise_2"):
        paramfile.read(path, "tt")


def test_reader_refuses_a_garbled_line():
    with pytest.raises(ParamFileError, match="cannot parse"):
        paramfile.read(CASES / "char_params_garbled.txt", "tt")


def test_reader_refuses_nan_and_a_missing_file(tmp_path):
    path = tmp_path / "tt.txt"
    paramfile.write(path, "tt", complete_items())
    path.write_text(path.read_text().replace("\nvdd 0.5 bench", "\nvdd nan bench"))
    with pytest.raises(ParamFileError, match="vdd"):
        paramfile.read(path, "tt")
    with pytest.raises(ParamFileError, match="no parameter file"):
        paramfile.read(tmp_path / "missing.txt", "tt")


def test_writer_refuses_a_gap_or_a_bad_value(tmp_path):
    items = complete_items()
    del items["drift_per_v_1"]
    with pytest.raises(ParamFileError, match="drift_per_v_1"):
        paramfile.write(tmp_path / "a.txt", "tt", items)
    items = complete_items()
    items["ff_setup"] = (math.inf, "flop")
    with pytest.raises(ParamFileError):
        paramfile.write(tmp_path / "b.txt", "tt", items)
    assert not (tmp_path / "a.txt").exists()


def drift_keys(items):
    return [key for key in items if key == paramfile.DRIFT_COUNT or key.rsplit("_", 1)[0] in paramfile.DRIFT]


def test_drift_table_is_optional_but_whole(tmp_path):
    items = complete_items()
    for key in drift_keys(items):
        del items[key]
    paramfile.write(tmp_path / "none.txt", "tt", items)
    values, _ = paramfile.read(tmp_path / "none.txt", "tt")
    assert not drift_keys(values)
    for kept in drift_keys(complete_items()):
        items = complete_items()
        for key in drift_keys(items):
            if key != kept:
                del items[key]
        with pytest.raises(ParamFileError, match="drift"):
            paramfile.write(tmp_path / f"{kept}.txt", "tt", items)


def test_drift_table_of_one_code_fails(tmp_path):
    items = complete_items()
    items[paramfile.DRIFT_COUNT] = (1, "drift")
    with pytest.raises(ParamFileError, match="n_drift"):
        paramfile.write(tmp_path / "one.txt", "tt", items)
