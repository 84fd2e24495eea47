from pathlib import Path

import pytest

import zqref

CASES = Path(__file__).parent / "cases"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
DRIVER_ROW = (43.2, 52.8)
ODT_ROW = (54.0, 66.0)


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if fields[0] == "corner":
            continue
        if len(fields) != 3:
            raise ValueError(f"{path}: garbled line {line!r}")
        values[fields[0]] = float(fields[1])
    return values


def table(values, name):
    return [values[f"{name}_{code}"] for code in range(int(values[f"n_{name}"]))]


def ideal(unit_ohm):
    return [unit_ohm / max(code, 1e-3) for code in range(64)]


# SAR

def test_sar_finds_the_last_kept_code():
    assert zqref.sar(lambda code: code <= 37) == 37
    assert zqref.sar(lambda code: False) == 0
    assert zqref.sar(lambda code: True) == 63


def test_pull_up_search_truncates_toward_the_weaker_code():
    # 9600 / code against 240 Ohm crosses VDD/2 between codes 39 and 41 with 1 mV to spare
    assert zqref.pull_up_code(0.7, 0.35, ideal(9600), 1e-3) == 40
    assert zqref.pull_up_code(0.7, 0.35, ideal(9600), -1e-3) == 39


def test_pull_down_search_against_the_pull_up():
    # the pull-down is balanced at the code that equals the pull-up's resistance
    assert zqref.pull_down_code(0.7, 0.35, ideal(9600), ideal(9600), 40, -1e-3) == 40
    assert zqref.pull_down_code(0.7, 0.35, ideal(9600), ideal(9600), 40, 1e-3) == 39


def test_swapped_offsets_average_out():
    zqpu, zqpd, up, down = zqref.calibrate(0.7, 0.35, ideal(9600), ideal(9600), -0.015, 0.015)
    assert up[0] < 40 < up[1]
    assert down[1] < 40 < down[0]
    assert abs(zqpu - 40) <= 1 and abs(zqpd - 40) <= 1


def test_rounding_to_nearest():
    assert zqref.average(36, 43) == 40
    assert zqref.average(36, 43, half_up=False) == 39
    assert zqref.average(43, 36) == 40


# REFERENCE ON THE CORNER TABLES

@pytest.mark.parametrize("half_up", [True, False])
@pytest.mark.parametrize("corner", CORNERS)
def test_codes_land_inside_the_rows(corner, half_up):
    values = read_parameters(CASES / f"zq_params_{corner}.txt")
    offset = values["zqcmp_offset"]
    zqpu, zqpd, _, _ = zqref.calibrate(values["vdd"], values["zq_vmid"], table(values, "rrep_pu"),
                                       table(values, "rrep_pd"), offset, -offset, half_up=half_up)
    assert DRIVER_ROW[0] < table(values, "rpd")[zqpd] < DRIVER_ROW[1]
    assert ODT_ROW[0] < table(values, "rpu")[zqpu] < ODT_ROW[1]


def test_garbled_case_file_fails(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("corner tt\nvdd 0.7\n")
    with pytest.raises(ValueError, match="garbled"):
        read_parameters(path)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_parameters(tmp_path / "none.txt")
