import pytest

from lyspod.kitcells import KitCellError, bench_cells, kit_cdl


def test_inverter_and_flop_keep_the_spice_port_order():
    text = bench_cells(["INVx1_ASAP7_75t_L", "DFFHQNx1_ASAP7_75t_L"])
    heads = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert heads == [".subckt bench_INVx1_ASAP7_75t_L VSS VDD A Y",
                     ".subckt bench_DFFHQNx1_ASAP7_75t_L VSS VDD CLK D QN"]
    inverter = text.split(".ends")[0].splitlines()[1:]
    assert len(inverter) == 2
    assert all(line.startswith("N") and "nfin=" in line and "W=" not in line.upper().split("NFIN")[0]
               for line in inverter)


def test_missing_cell_fails():
    with pytest.raises(KitCellError, match="NOPEx1"):
        bench_cells(["NOPEx1_ASAP7_75t_L"])


def test_missing_kit_fails(tmp_path):
    with pytest.raises(KitCellError, match="not found"):
        kit_cdl({"PDK_ROOT": str(tmp_path / "nokit")})
