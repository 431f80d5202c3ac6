import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import area  # noqa: E402

CASES = ROOT / "tests" / "cases"
LANE = CASES / "area_lane.sp"
CELLS = CASES / "area_cells.sp"


def rows_of(path, top="top"):
    return {name: (placed, tally) for name, placed, tally in area.blocks(area.read([path]), top)}


def garbled(tmp_path, old, new):
    text = LANE.read_text()
    assert old in text
    path = tmp_path / "garbled.sp"
    path.write_text(text.replace(old, new))
    return path


# values

@pytest.mark.parametrize("text, value", [("{750*rscale}", 750.0), ("{3.6k*rscale}", 3600.0), ("1meg", 1e6),
                                         ("{2n*cscale}", 2e-9), ("1m", 1e-3), ("{200f*cscale}", 200e-15),
                                         ("{2*fins}", 8.0), ("{(fins-1)/3}", 1.0)])
def test_values_and_expressions(text, value):
    assert area.evaluate(text, area.SCALES | {"fins": 4.0}) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{2*width}", "{3p*}", "10pf", "{__import__('os')}", "{1/0}"])
def test_unreadable_values_fail(text):
    with pytest.raises(area.NetlistError):
        area.evaluate(text, area.SCALES)


# counts

def test_blocks_follow_the_hierarchy_with_multiplicity():
    rows = rows_of(LANE)
    assert list(rows) == ["pair", "stack", "top"]
    placed, pair = rows["pair"]
    assert placed == 2
    assert pair.fins == 4 + 5 + 6 + 5
    assert pair.ohms == pytest.approx(2e6)
    assert pair.mos_farads == pytest.approx(200e-15)
    assert pair.mom_farads == pytest.approx(1e-12)
    placed, stack = rows["stack"]
    assert placed == 1
    assert stack.fins == 3 * (4 + 5)
    assert stack.farads == pytest.approx(3 * 600e-15)
    assert rows["top"][1].ohms == pytest.approx(2e3)


def test_wire_loads_are_left_out_by_name_and_by_value(tmp_path):
    path = garbled(tmp_path, "Cwx x vss {0.15f*wscale}", "Cwx x vss {0.15f*cscale}")
    assert rows_of(path)["pair"][1].farads == rows_of(LANE)["pair"][1].farads
    path = garbled(tmp_path, "Croute y vss {8f*wscale}", "Croute y vss {8f*cscale}")
    assert rows_of(path)["pair"][1].mos_farads == pytest.approx(rows_of(LANE)["pair"][1].mos_farads + 16e-15)


def test_solver_hints_count_nothing_and_other_dot_cards_fail(tmp_path):
    hinted = garbled(tmp_path, "Rtop a b {2k*rscale}", "Rtop a b {2k*rscale}\n.nodeset v(a)=0.3 v(b)=0.2")
    assert rows_of(hinted)["pair"][1].ohms == pytest.approx(rows_of(LANE)["pair"][1].ohms)
    assert rows_of(hinted)["pair"][1].fins == rows_of(LANE)["pair"][1].fins
    with pytest.raises(area.NetlistError):
        area.blocks(area.read([garbled(tmp_path, "Rtop a b {2k*rscale}", "Rtop a b {2k*rscale}\n.option gmin=1e-15")]),
                    "top")


def test_area_weighs_each_part_by_its_density():
    tally = area.Tally(fins=1000, ohms=4e3, mos_farads=50e-15, mom_farads=10e-15)
    assert area.area_um2(tally, 0.01) == pytest.approx(10 + 4 * area.RESISTOR_UM2_PER_KOHM
                                                       + 50 / area.MOS_CAP_FF_PER_UM2 + 10 / area.MOM_CAP_FF_PER_UM2)


def test_lane_holds_its_large_devices():
    rows = {name: tally for name, _, tally in area.blocks(area.read(sorted(area.ANALOG.glob("*.sp"))))}
    assert rows["vga_ldo"].mos_farads == pytest.approx(2e-9, rel=1e-3)
    assert 12000 < rows["vga_ldo"].fins < 13000
    assert rows["ctle"].mom_farads == pytest.approx(3.0e-12)
    assert rows["slicer"].fins == 13 * 132
    assert rows["clkbuf"].fins == 4 * 15
    assert rows["monbuf"].fins == 6


# kit cells

def test_cell_area_from_gate_columns():
    (one, fins, width, each), (two, fins_two, width_two, each_two) = area.cell_fin_area(CELLS, ["ONE_CELL", "TWO_CELL"])
    assert (fins, fins_two) == (6, 10)
    assert width == pytest.approx(3 * 0.054) and width_two == pytest.approx(4 * 0.054)
    assert each == pytest.approx(0.162 * 0.27 / 6) and each_two == pytest.approx(0.216 * 0.27 / 10)


def test_missing_cell_or_kit_fails(tmp_path):
    with pytest.raises(area.NetlistError):
        area.cell_fin_area(CELLS, ["THREE_CELL"])
    with pytest.raises(area.NetlistError):
        area.cell_fin_area(tmp_path / "none.sp", ["ONE_CELL"])


# bad input

@pytest.mark.parametrize("old, new", [
    ("Np x y vdd vdd pmos_slvt l=20n nfin=5", "Np x y vdd pmos_slvt l=20n"),
    ("Cload x vss {100f*cscale}", "Cload x vss {100f*cscale"),
    ("Rtop a b {2k*rscale}", "Rtop a b"),
    ("Rtop a b {2k*rscale}", "Rtop a b {2k*rscale} tc1=0.01"),
    ("xright a b vdd vss pair w=3", "xright a b vdd vss pair width=3"),
    ("xright a b vdd vss pair w=3", "xright a b vdd pair w=3"),
    ("xright a b vdd vss pair w=3", "xright a b vdd vss pair w=3 m=2"),
    ("Ccouple x y {0.5p*cscale}", "Ccouple x y {0.5p*gain}"),
    ("Cload x vss", "Lload x vss"),
    (".ends stack", ""),
])
def test_garbled_line_fails(tmp_path, old, new):
    with pytest.raises(area.NetlistError):
        area.blocks(area.read([garbled(tmp_path, old, new)]), "top")


def test_missing_subcircuit_or_file_fails(tmp_path):
    with pytest.raises(area.NetlistError):
        area.blocks(area.read([garbled(tmp_path, "xstack a vdd vss stack", "xstack a vdd vss stacked")]), "top")
    with pytest.raises(area.NetlistError):
        area.blocks(area.read([LANE]), "lane")
    with pytest.raises(area.NetlistError):
        area.read([tmp_path / "none.sp"])


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "area.py"), *map(str, arguments), "--top", "top",
                           "--kit", str(CELLS), "--cells", "ONE_CELL,TWO_CELL"], capture_output=True, text=True)


def test_command_prints_the_totals_and_fails_in_one_line(tmp_path):
    done = run(LANE)
    assert done.returncode == 0
    assert "fins = 47" in done.stdout
    assert "resistance_kohm = 5002.00" in done.stdout
    for path in (tmp_path / "none.sp", garbled(tmp_path, "Rtop a b {2k*rscale}", "Rtop a b")):
        done = run(path)
        assert done.returncode != 0
        assert done.stderr.startswith("area failed:") and done.stderr.count("\n") == 1
