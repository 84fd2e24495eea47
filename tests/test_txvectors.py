from pathlib import Path

import pytest

from lyspod import txvectors
from lyspod.txvectors import TxVectorError, make_vectors, read_vectors

CASES = Path(__file__).parent / "cases"


def is_prbs7(bits):
    """True for a run of x^7 + x^6 + 1 at least two periods long."""
    if len(bits) < 2 * 127:
        return False
    if any(bits[n] != bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits))):
        return False
    if any(bits[n] != bits[n + 127] for n in range(len(bits) - 127)):
        return False
    period = bits[:127]
    if sum(period) != 64:
        return False
    # runs of ones, counted around the circle from a zero
    start = period.index(0)
    turned = period[start:] + period[:start]
    runs = [len(run) for run in "".join(map(str, turned)).split("0") if run]
    return runs.count(7) == 1 and max(runs) == 7


def in_send_order(cycles, serial):
    return [bit for cycle in cycles for bit in cycle] == list(serial)


@pytest.fixture(scope="module")
def vectors(tmp_path_factory):
    return make_vectors(tmp_path_factory.mktemp("txvectors"), words=24, seed=53)


def test_serial_is_prbs7(vectors):
    cycles, serial = vectors
    assert len(serial) == 24 * 16
    assert is_prbs7(serial)


def test_checker_rejects_wrong_polynomial():
    # x^7 + x + 1 is also maximal but is not the agreed sequence
    state, bits = 0x7F, []
    for _ in range(300):
        bit = ((state >> 6) ^ state) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    assert not is_prbs7(bits)


def test_cycles_carry_serial_in_send_order(vectors):
    cycles, serial = vectors
    assert len(cycles) == 48
    assert in_send_order(cycles, serial)


def test_swapped_order_fails(vectors):
    cycles, serial = vectors
    reversed_bits = [list(reversed(cycle)) for cycle in cycles]
    swapped_halves = [cycles[n ^ 1] for n in range(len(cycles))]
    assert not in_send_order(reversed_bits, serial)
    assert not in_send_order(swapped_halves, serial)


def test_seed_sets_phase(tmp_path, vectors):
    _, serial = vectors
    _, other = make_vectors(tmp_path, words=16, seed=100)
    assert is_prbs7(other)
    assert other != serial[: len(other)]


def test_garbled_file_fails():
    with pytest.raises(TxVectorError, match="line 5"):
        read_vectors(CASES / "txvectors_garbled.txt", words=2)


def test_short_file_fails():
    with pytest.raises(TxVectorError, match="short or garbled"):
        read_vectors(CASES / "txvectors_short.txt", words=2)


def test_wrong_count_fails():
    with pytest.raises(TxVectorError, match="half-words"):
        read_vectors(CASES / "txvectors_garbled.txt", words=3)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(txvectors.shutil, "which", lambda name: None)
    with pytest.raises(TxVectorError, match="iverilog was not found"):
        make_vectors(tmp_path, words=2, seed=1)


def test_failed_compile_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(txvectors, "SOURCES", ("rtl/prbs7.sv", "tb/no_such_bench.sv"))
    with pytest.raises(TxVectorError, match="iverilog failed"):
        make_vectors(tmp_path, words=2, seed=1)
