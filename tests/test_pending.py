from pathlib import Path

import pytest

from epred import pending
from epred.pending import PendingError, Row

PROJECT_LIST = Path(__file__).parent.parent / "signoff" / "pending"

ROWS = """\
# cells and corners not built yet

epred:liberty:slow_1p08V_125C/present    the slow corner is not built yet
epred:liberty:sg13g2_buf_8/typ_1p20V_25C/present     not built yet
epred:liberty:sg13g2_mux2_1/typ_1p20V_25C/present    not built yet
epred:liberty:sg13g2_nand3_1/slow_1p08V_125C/present    not built yet
other:liberty:fast_1p32V_m40C/present    another library
other:liberty:sg13g2_inv_1/typ_1p20V_25C/present    another library
   own:arc:sg13g2_a21oi_1/typ_1p20V_25C/B1-Y    several side states
own:arc:sg13g2_nand2_1/slow_1p08V_125C/A-Y    slow corner
own:stage:sg13g2_inv_1/typ_1p20V_25C/A-Y    misses the stage bound
own:wire:elmore    the wire step is not built yet
"""


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


@pytest.fixture
def rows(tmp_path):
    return pending.read(write(tmp_path, ROWS))


# READING

def test_read_keeps_keys_and_reasons(rows):
    assert len(rows) == 10
    assert rows[0] == Row("epred:liberty:slow_1p08V_125C/present", "the slow corner is not built yet")
    assert rows[6] == Row("own:arc:sg13g2_a21oi_1/typ_1p20V_25C/B1-Y", "several side states")
    assert rows[-1] == Row("own:wire:elmore", "the wire step is not built yet")


def test_project_list_reads():
    keys = {row.key for row in pending.read(PROJECT_LIST)}
    assert keys, "signoff/pending has no rows"


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="pending list missing"):
        pending.read(tmp_path / "pending")


@pytest.mark.parametrize("line", [
    "epred:liberty:sg13g2_inv_1/typ_1p20V_25C/present",
    "epred:liberty:sg13g2_inv_1/typ_1p20V_25C/present   ",
    "sg13g2_inv_1/typ_1p20V_25C/present    a key without a colon",
])
def test_garbled_row_fails_with_its_place(tmp_path, line):
    path = write(tmp_path, ROWS + line + "\n")
    with pytest.raises(PendingError, match=f"{path}:13: a row is a key and a reason"):
        pending.read(path)


def test_repeated_key_fails(tmp_path):
    path = write(tmp_path, ROWS + "own:wire:elmore    listed twice\n")
    with pytest.raises(PendingError, match="repeated rows own:wire:elmore"):
        pending.read(path)


def test_key_with_a_single_colon_is_enough(tmp_path):
    rows = pending.read(write(tmp_path, ROWS + "own:elmore    one colon\n"))
    assert rows[-1] == Row("own:elmore", "one colon")


def test_keys_differing_in_case_are_distinct(tmp_path):
    rows = pending.read(write(tmp_path, ROWS + "own:wire:Elmore    another key\n"))
    assert len(rows) == 11


# LEFT-OUT SETS

def test_left_out_corners(rows):
    assert pending.left_out_corners(rows) == {"slow_1p08V_125C"}
    assert pending.left_out_corners(rows, name="other") == {"fast_1p32V_m40C"}


def test_left_out_cells(rows):
    assert pending.left_out_cells(rows, "typ_1p20V_25C") == {"sg13g2_buf_8", "sg13g2_mux2_1"}
    assert pending.left_out_cells(rows, "slow_1p08V_125C") == {"sg13g2_nand3_1"}
    assert pending.left_out_cells(rows, "fast_1p32V_m40C") == set()
    assert pending.left_out_cells(rows, "typ_1p20V_25C", name="other") == {"sg13g2_inv_1"}


def test_left_out_arcs(rows):
    assert pending.left_out_arcs(rows, "typ_1p20V_25C") == {("sg13g2_a21oi_1", "B1-Y")}
    assert pending.left_out_arcs(rows, "slow_1p08V_125C") == {("sg13g2_nand2_1", "A-Y")}
    assert pending.left_out_arcs(rows, "fast_1p32V_m40C") == set()


@pytest.mark.parametrize("key", ["own:arc:sg13g2_inv_1/A-Y", "own:arc:sg13g2_inv_1/typ_1p20V_25C/A/Y"])
def test_arc_row_of_the_wrong_shape_fails(tmp_path, key):
    rows = pending.read(write(tmp_path, ROWS + f"{key}    wrong shape\n"))
    with pytest.raises(PendingError, match="an arc row is own:arc:CELL/CORNER/PIN-OUTPUT"):
        pending.left_out_arcs(rows, "typ_1p20V_25C")


def test_a_section_left_out_leaves_its_corner_out(tmp_path):
    listed = pending.read(write(tmp_path, "own:device:section:mos_ff   misses\nown:device:section:mos_sf   misses\n"))
    # mos_sf has no Liberty corner, so only the fast corner is left out
    assert pending.left_out_corners(listed) == {"fast_1p32V_m40C"}
