import pathlib
import sys

import gdstk
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import geometry  # noqa: E402


def test_snap_to_the_5_nm_grid():
    assert geometry.snap(1.2374) == 1.235
    assert geometry.snap(1.2376) == 1.24
    assert geometry.snap(-0.0026) == -0.005


def test_left_edge_shares_a_track_only_with_room():
    spans = {"a": (0.0, 1.0), "b": (1.5, 2.0), "c": (1.2, 3.0)}
    # b starts 0.5 um after a ends, more than 2 * 0.13 + 0.2
    assert geometry.left_edge(spans, 0.13, 0.2) == {"a": 0, "c": 1, "b": 0}
    # but less than 2 * 0.17 + 0.3
    assert geometry.left_edge(spans, 0.17, 0.3) == {"a": 0, "c": 1, "b": 2}


def test_left_edge_stops_past_its_track_count():
    spans = {"a": (0.0, 1.0), "b": (0.5, 2.0), "c": (0.8, 3.0)}
    with pytest.raises(SystemExit, match="row needs more than 2 tracks at c"):
        geometry.left_edge(spans, 0.13, 0.2, count=2, where="row")


def test_conflicts_flag_other_nets_only():
    draw = geometry.Drawing(gdstk.Cell("conflicts"))
    draw.net = "a"
    draw.hline("met2", 0.0, 2.0, 0.0, 0.28)
    draw.hline("met2", 0.0, 2.0, 0.4, 0.28)
    draw.net = "b"
    draw.hline("met2", 0.0, 2.0, -0.4, 0.28)
    draw.hline("met2", 0.0, 2.0, 0.85, 0.28)
    # 0.12 um from the first a wire, under the 0.14 um met2 spacing; the other b wire keeps 0.17 um
    found = draw.conflicts()
    assert [(layer, {net_a, net_b}) for layer, net_a, _, net_b, _ in found] == [("met2", {"a", "b"})]
    assert (0.0, -0.54, 2.0, -0.26) in (found[0][2], found[0][4])
    assert len(draw.cell.polygons) == 4
