import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def generator():
    spec = importlib.util.spec_from_file_location("gen_vref", ROOT / "spice/gen_vref.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def devices(text):
    """Pass devices as (drain, gate, source, type) from a generated selector."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and re.fullmatch(r"N[np][go]\d+", words[0]):
            found.append((words[1], words[2], words[3], words[5]))
    return found


def select_levels(code):
    """Gate levels of the selector at a code, with the one-hot decode of lyspod_top."""
    level = {f"fine{k}": int(k == code % 16) for k in range(16)}
    level.update({f"coarse{k}": int(k == code // 16) for k in range(8)})
    level.update({f"{name}_n": 1 - value for name, value in list(level.items())})
    return level


def selected_tap(text, code):
    """Follows the conducting gates from vref down to a tap."""
    level = select_levels(code)
    passes = devices(text)
    node = "vref"
    for _ in range(2):
        conducting = {drain for drain, gate, source, kind in passes
                      if source == node and level[gate] == (1 if kind == "nmos_lvt" else 0)}
        assert len(conducting) == 1, f"code {code}: {node} has {len(conducting)} paths"
        node = conducting.pop()
    return node


def test_every_code_reaches_its_own_tap():
    text = generator().mux()
    for code in range(128):
        assert selected_tap(text, code) == f"tap{code}"


def test_both_devices_of_a_gate_conduct_together():
    passes = devices(generator().mux())
    nmos = {(d, s) for d, g, s, kind in passes if kind == "nmos_lvt"}
    pmos = {(d, s) for d, g, s, kind in passes if kind == "pmos_lvt"}
    assert nmos == pmos and len(nmos) == 136


def test_every_select_has_its_complement():
    text = generator().mux()
    for name in [f"fine{k}" for k in range(16)] + [f"coarse{k}" for k in range(8)]:
        assert re.search(rf"^Nninv_{name} {name}_n {name} vss vss nmos_lvt", text, re.M)
        assert re.search(rf"^Npinv_{name} {name}_n {name} vdd vdd pmos_lvt", text, re.M)


def test_ladder_taps_match_the_code_range():
    module = generator()
    string = 127 * module.STRING_UNIT + module.TOP_STRAP
    bottom = module.BOTTOM + module.ENABLE_ON
    assert bottom / (bottom + string) == pytest.approx(0.40, abs=1e-6)


def test_no_resistor_above_200_kohm():
    module = generator()
    for text in (module.ladder(), module.mux()):
        for value in re.findall(r"^R\S* \S+ \S+ \{([0-9.e+]+)\*rscale\}", text, re.M):
            assert float(value) <= 200e3


def test_a_swapped_gate_is_caught():
    text = generator().mux().replace("Nng17 tap17 fine1 ", "Nng17 tap17 fine2 ", 1)
    with pytest.raises(AssertionError):
        for code in range(128):
            selected_tap(text, code)
