import threading
import time
from pathlib import Path

import pytest

from lyspod import simcache

CELLS = """* The cells of bench {bench}
.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin={fins}
Np y a vdd vdd pmos_lvt l=20n nfin=2
.ends
"""


def deck(folder, bench, fins=2, title="a deck"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text(CELLS.format(bench=bench, fins=fins))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    text = f"{title}\n* the {bench} bench\n.include {cells}\nXinv in out vdd 0 inv\n.tran 1p 1n\n.end\n"
    (folder / "run.sp").write_text(text)
    return folder


def test_key_follows_included_content_not_paths_comments_or_title(tmp_path):
    lane = deck(tmp_path / "lane", "lane", title="lane title")
    model = deck(tmp_path / "model", "model", title="model title")
    assert simcache.deck_key(lane, "run.sp") == simcache.deck_key(model, "run.sp")
    wider = deck(tmp_path / "wider", "lane", fins=4)
    assert simcache.deck_key(wider, "run.sp") != simcache.deck_key(lane, "run.sp")


def test_key_follows_spiceinit(tmp_path):
    one = deck(tmp_path / "one", "lane")
    two = deck(tmp_path / "two", "lane")
    (two / ".spiceinit").write_text("set num_threads=2\n")
    assert simcache.deck_key(one, "run.sp") != simcache.deck_key(two, "run.sp")


def test_second_folder_copies_the_first_run(tmp_path):
    root = tmp_path / "store"
    runs = []

    def execute(folder):
        def run():
            runs.append(folder)
            (folder / "wave.txt").write_text(f"made in {folder.name}\n")
        return run

    lane = deck(tmp_path / "lane", "lane")
    model = deck(tmp_path / "model", "model")
    assert simcache.run_deck(lane, "run.sp", execute(lane), root=root) is False
    assert simcache.run_deck(model, "run.sp", execute(model), root=root) is True
    assert runs == [lane]
    assert (model / "wave.txt").read_text() == "made in lane\n"
    # the bench's own deck and inputs stay its own
    assert "model title" not in (model / "run.sp").read_text()
    assert "the model bench" in (model / "run.sp").read_text()
    assert "the model bench" not in (model / "cells.spice").read_text()
    assert (model / "cells.spice").read_text().startswith("* The cells of bench model")
    assert "first run in" in (model / simcache.NOTE).read_text()


def test_changed_circuit_runs_again(tmp_path):
    root = tmp_path / "store"
    runs = []
    lane = deck(tmp_path / "lane", "lane")
    fault = deck(tmp_path / "fault", "lane", fins=1)
    simcache.run_deck(lane, "run.sp", lambda: runs.append("lane"), root=root)
    assert simcache.run_deck(fault, "run.sp", lambda: runs.append("fault"), root=root) is False
    assert runs == ["lane", "fault"]


def test_failed_run_is_not_kept(tmp_path):
    root = tmp_path / "store"
    lane = deck(tmp_path / "lane", "lane")
    model = deck(tmp_path / "model", "model")

    def fail():
        (lane / "run.log").write_text("error\n")
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        simcache.run_deck(lane, "run.sp", fail, root=root)
    runs = []
    assert simcache.run_deck(model, "run.sp", lambda: runs.append(1), root=root) is False
    assert runs == [1]


def test_one_run_while_another_bench_waits(tmp_path):
    root = tmp_path / "store"
    folders = [deck(tmp_path / f"bench{k}", f"bench{k}") for k in range(3)]
    runs, copied = [], []

    def execute(folder):
        def run():
            runs.append(folder.name)
            time.sleep(0.3)
            (folder / "wave.txt").write_text("1\n")
        return run

    def bench(folder):
        copied.append(simcache.run_deck(folder, "run.sp", execute(folder), root=root))

    threads = [threading.Thread(target=bench, args=(folder,)) for folder in folders]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(runs) == 1
    assert sorted(copied) == [False, True, True]
    assert all((folder / "wave.txt").read_text() == "1\n" for folder in folders)


def test_store_root_only_inside_a_signoff_run():
    inside = {"SIGNOFF_DIR": "/w/build/signoff/lyspodslice/spec/lane/tt"}
    assert simcache.store_root(inside) == Path("/w/build/signoff/lyspodslice/simcache")
    fault = {"SIGNOFF_DIR": "/w/build/signoff/lyspodslice/faults/fault_x/run/spec/model/ss_cold"}
    assert simcache.store_root(fault) == Path("/w/build/signoff/lyspodslice/faults/fault_x/run/simcache")
    assert simcache.store_root({}) is None
    assert simcache.store_root({"SIGNOFF_DIR": " "}) is None
    assert simcache.store_root({"SIGNOFF_DIR": "/tmp/somewhere/else"}) is None


def test_outside_a_signoff_run_every_deck_runs(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    lane = deck(tmp_path / "lane", "lane")
    runs = []
    for _ in range(2):
        assert simcache.run_deck(lane, "run.sp", lambda: runs.append(1)) is False
    assert runs == [1, 1]


def test_build_is_copied_for_the_same_sources_only(tmp_path):
    root = tmp_path / "store"
    source = tmp_path / "top.sv"
    source.write_text("module top; endmodule\n")
    include = tmp_path / "inc"
    include.mkdir()
    (include / "defs.svh").write_text("`define A 1\n")
    builds = []

    def build(work):
        work = Path(work)

        def run():
            builds.append(work.name)
            work.mkdir(parents=True, exist_ok=True)
            (work / "tb").write_text(f"binary of {work.name}\n")
        return run

    def key(work):
        return simcache.build_key(["verilator", "-Mdir", str(work), str(source)], work, [source], [include])

    first, second, third = tmp_path / "a", tmp_path / "b", tmp_path / "c"
    before = key(first)
    assert before == key(second)
    assert simcache.build(first, "tb", key(first), build(first), root=root) is False
    assert simcache.build(second, "tb", key(second), build(second), root=root) is True
    assert (second / "tb").read_text() == "binary of a\n"
    (include / "defs.svh").write_text("`define A 2\n")
    assert key(third) != before
    assert simcache.build(third, "tb", key(third), build(third), root=root) is False
    assert builds == ["a", "c"]
