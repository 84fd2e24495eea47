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
        if words and re.fullmatch(r"N[np]\d_\d+", words[0]):
            found.append((words[1], words[2], words[3], words[5]))
    return found


def selected_tap(text, code):
    """Follows the conducting gates from vref down to a tap."""
    level = {f"code{k}": (code >> k) & 1 for k in range(7)}
    level.update({f"cbar{k}": 1 - ((code >> k) & 1) for k in range(7)})
    passes = devices(text)
    node = "vref"
    for _ in range(7):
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
    assert nmos == pmos and len(nmos) == 254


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
    text = generator().mux().replace("Nn0_0 tap0 cbar0", "Nn0_0 tap0 code0", 1)
    with pytest.raises(AssertionError):
        for code in range(128):
            selected_tap(text, code)
