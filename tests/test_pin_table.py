import pathlib

import pytest

from onarampstretch import pin_table

CASES = pathlib.Path(__file__).parent / "cases" / "lef"


def rows(block):
    found = {}
    for line in block.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and cells[0] not in ("Pin",):
            found[cells[0]] = cells[1:]
    return found


def test_sides_and_positions():
    found = rows(pin_table.table(CASES / "four_sides.lef"))
    assert found["A"] == ["met3", "south", "4.80 to 5.20"]
    assert found["B"] == ["met4", "east", "2.80 to 3.20"]
    assert found["C"] == ["met3", "north", "11.80 to 12.20"]
    assert found["VDD"] == ["met4", "all four (ring)", ""]


def test_size_and_area():
    assert "block is 20.00 by 10.00 um (200 um2)." in pin_table.table(CASES / "four_sides.lef")


def test_origin_moves_the_shapes():
    assert rows(pin_table.table(CASES / "shifted_origin.lef")) == rows(pin_table.table(CASES / "four_sides.lef"))


def test_order_follows_the_outline():
    names = list(rows(pin_table.table(CASES / "four_sides.lef")))
    assert names == ["VDD", "A", "B", "C"]


@pytest.mark.parametrize("case, message", [("inner_pin.lef", "pin B touches no edge"),
                                           ("garbled_rect.lef", "cannot read RECT"),
                                           ("missing.lef", "no LEF")])
def test_bad_input_fails(case, message):
    with pytest.raises(pin_table.PinError, match=message):
        pin_table.table(CASES / case)


def test_block_replaced_between_markers(tmp_path):
    page = tmp_path / "datasheet.md"
    page.write_text(f"# Datasheet\n\n{pin_table.BEGIN}\nold\n{pin_table.END}\n\nmore\n")
    assert pin_table.main([str(CASES / "four_sides.lef"), "--write", str(page)]) == 0
    text = page.read_text()
    assert "old" not in text and "| B | met4 | east | 2.80 to 3.20 |" in text and text.endswith("\nmore\n")


def test_missing_markers_fail(tmp_path):
    page = tmp_path / "datasheet.md"
    page.write_text("# Datasheet\n")
    assert pin_table.main([str(CASES / "four_sides.lef"), "--write", str(page)]) == 1
