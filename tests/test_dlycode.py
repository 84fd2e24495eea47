import pytest

from lyspod import dlycode


def on(levels, kind):
    return sorted(int(name[len(kind):]) for name, level in levels.items() if level and name.startswith(kind))


def test_ports_cover_every_select_once():
    names = dlycode.ports()
    assert len(names) == len(set(names)) == 52
    for code in range(128):
        levels = dlycode.selects(code)
        assert list(levels) == names
        assert set(levels.values()) <= {0, 1}


def test_code_zero_switches_nothing_on():
    assert not any(dlycode.selects(0).values())


def test_code_one_is_one_fine_load():
    levels = dlycode.selects(1)
    assert on(levels, "fine") == [0]
    assert on(levels, "coarse") == []


def test_code_63():
    levels = dlycode.selects(63)
    assert on(levels, "coarse") == list(range(15))
    assert on(levels, "fine") == [11, 12, 13]


def test_code_64():
    levels = dlycode.selects(64)
    assert on(levels, "coarse") == list(range(16))
    assert on(levels, "fine") == []


def test_code_127():
    levels = dlycode.selects(127)
    assert on(levels, "coarse") == list(range(26))
    assert on(levels, "fine") == list(range(1, 24))


def test_load_equals_code_and_grows_by_one_unit():
    loads = [dlycode.units(dlycode.selects(code)) for code in range(128)]
    assert loads == list(range(128))
    assert all(after - before == 1 for before, after in zip(loads, loads[1:]))


@pytest.mark.parametrize("code", [128, -1, 1000])
def test_out_of_range_fails(code):
    with pytest.raises(ValueError, match="outside"):
        dlycode.selects(code)


@pytest.mark.parametrize("code", [3.0, "5", None, True])
def test_non_integer_fails(code):
    with pytest.raises(TypeError, match="integer"):
        dlycode.selects(code)
