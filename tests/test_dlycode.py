import pytest

from lyspod import dlycode


def on(levels, kind):
    cells = []
    for cell in range(dlycode.CELLS):
        level = levels[dlycode.port(kind, cell)]
        if (1 - level if dlycode.active_low(cell) else level):
            cells.append(cell)
    return cells


def test_ports_cover_every_select_once():
    names = dlycode.ports()
    assert len(names) == len(set(names)) == 104
    for code in range(dlycode.CODES):
        levels = dlycode.selects(code)
        assert list(levels) == names
        assert set(levels.values()) <= {0, 1}


def test_ports_match_the_line():
    from lyspod.lane import subckt_ports
    ports = subckt_ports(dlycode.__file__.replace("lyspod/dlycode.py", "spice/dly_line.sp"), "dly_line")
    assert ports == ["a", "y"] + dlycode.ports() + ["vdd", "vss"]


def test_odd_cells_are_active_low():
    assert dlycode.port("fine", 2) == "fine2"
    assert dlycode.port("coarse", 3) == "coarse_n3"
    levels = dlycode.selects(0)
    assert levels["fine0"] == 0 and levels["fine_n1"] == 1 and levels["coarse_n51"] == 1


def test_code_zero_switches_nothing_on():
    levels = dlycode.selects(0)
    assert on(levels, "fine") == [] and on(levels, "coarse") == []


def test_code_one_is_one_fine_load():
    levels = dlycode.selects(1)
    assert on(levels, "fine") == [0]
    assert on(levels, "coarse") == []


def test_code_63():
    levels = dlycode.selects(63)
    assert on(levels, "coarse") == list(range(15))
    assert on(levels, "fine") == [11, 12, 13]


def test_code_128():
    levels = dlycode.selects(128)
    assert on(levels, "coarse") == list(range(32))
    assert on(levels, "fine") == []


def test_code_255():
    levels = dlycode.selects(255)
    assert on(levels, "coarse") == list(range(52))
    assert on(levels, "fine") == list(range(1, 48))


def test_load_equals_code_and_grows_by_one_unit():
    loads = [dlycode.units(dlycode.selects(code)) for code in range(dlycode.CODES)]
    assert loads == list(range(256))


@pytest.mark.parametrize("code", [256, -1, 1000])
def test_out_of_range_fails(code):
    with pytest.raises(ValueError, match="outside"):
        dlycode.selects(code)


@pytest.mark.parametrize("code", [3.0, "5", None, True])
def test_non_integer_fails(code):
    with pytest.raises(TypeError, match="integer"):
        dlycode.selects(code)
