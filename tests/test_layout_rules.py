"""Tests of measure/layout_rules.py on small layouts drawn here."""
import klayout.db as kdb
import pytest

from measure import layout_rules as lr


def draw(tmp_path, shapes, name="t.gds"):
    """shapes: [(layer name, x1, y1, x2, y2 in um)] in one top cell."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        idx = layout.layer(*lr.LAYERS[layer])
        top.shapes(idx).insert(kdb.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return path


def fig(path, key_start):
    rows = [r for r in lr.figures(path) if r[0].startswith(key_start)]
    assert len(rows) == 1
    return rows[0]


# ---- LU.b

def tie_case(tmp_path, far_edge):
    """A 1 um tie at x 0..1 and N+ from x 9 to far_edge, both y 0..1."""
    return draw(tmp_path, [("Activ", 0, 0, 1, 1), ("pSD", -0.2, -0.2, 1.2, 1.2),
                           ("Activ", 9, 0, far_edge, 1)])


def test_tie_distance_known_answer(tmp_path):
    _, value, _, _, ok = fig(tie_case(tmp_path, 12), "lu_b")
    assert value == pytest.approx(11.0, abs=0.01)     # far corner of N+ to the tie's edge
    assert ok


def test_tie_distance_just_inside_and_just_over(tmp_path):
    assert fig(tie_case(tmp_path, 20.9), "lu_b")[4]
    over = fig(tie_case(tmp_path, 21.1), "lu_b")
    assert over[1] == pytest.approx(20.1, abs=0.01) and not over[4]


def test_tie_distance_diagonal(tmp_path):
    p = draw(tmp_path, [("Activ", 0, 0, 1, 1), ("pSD", 0, 0, 1, 1), ("Activ", 4, 5, 5, 6)])
    # far corner (5,6) to the tie's corner (1,1): sqrt(41)
    assert fig(p, "lu_b")[1] == pytest.approx(6.403, abs=0.02)


def test_tie_distance_takes_the_nearest_tie_either_order(tmp_path):
    near_left = draw(tmp_path, [("Activ", 0, 0, 1, 1), ("pSD", 0, 0, 1, 1),
                                ("Activ", 30, 0, 31, 1), ("pSD", 30, 0, 31, 1),
                                ("Activ", 4, 0, 5, 1)], "a.gds")
    near_right = draw(tmp_path, [("Activ", 0, 0, 1, 1), ("pSD", 0, 0, 1, 1),
                                 ("Activ", 30, 0, 31, 1), ("pSD", 30, 0, 31, 1),
                                 ("Activ", 26, 0, 27, 1)], "b.gds")
    assert fig(near_left, "lu_b")[1] == pytest.approx(4.0, abs=0.01)
    assert fig(near_right, "lu_b")[1] == pytest.approx(4.0, abs=0.01)


def test_n_plus_in_nwell_and_p_plus_are_not_counted(tmp_path):
    p = draw(tmp_path, [("Activ", 0, 0, 1, 1), ("pSD", 0, 0, 1, 1),
                        ("NWell", 40, -1, 60, 2), ("Activ", 45, 0, 46, 1),
                        ("Activ", 30, 0, 31, 1), ("pSD", 30, 0, 31, 1)])
    assert fig(p, "lu_b")[1] == 0.0


def test_n_plus_without_any_tie_fails(tmp_path):
    with pytest.raises(lr.RuleError):
        lr.figures(draw(tmp_path, [("Activ", 0, 0, 1, 1)]))


# ---- wide-line spacing

def wide_case(tmp_path, layer, width, gap, run=5.0, name="w.gds"):
    """A line `width` wide and 5 um long, and a 0.2 um line `gap` above it over `run`."""
    return draw(tmp_path, [(layer, 0, 0, 5, width),
                           (layer, 0, width + gap, run, width + gap + 0.2)], name)


def test_metal2_wide_space_known_answer_and_limits(tmp_path):
    key = "wide_space_metal2_w0.39"
    _, value, limit, _, ok = fig(wide_case(tmp_path, "Metal2", 0.5, 0.30), key)
    assert value == pytest.approx(0.30, abs=1e-3) and limit == 0.24 and ok
    assert fig(wide_case(tmp_path, "Metal2", 0.5, 0.245, name="b.gds"), key)[4]
    bad = fig(wide_case(tmp_path, "Metal2", 0.5, 0.235, name="c.gds"), key)
    assert bad[1] == pytest.approx(0.235, abs=1e-3) and not bad[4]


def test_narrow_line_and_short_run_are_not_judged(tmp_path):
    key = "wide_space_metal2_w0.39"
    assert fig(wide_case(tmp_path, "Metal2", 0.38, 0.21), key)[1] is None
    assert fig(wide_case(tmp_path, "Metal2", 0.5, 0.21, run=0.9, name="r.gds"), key)[1] is None


def test_metal1_has_no_run_condition(tmp_path):
    bad = fig(wide_case(tmp_path, "Metal1", 0.35, 0.21, run=0.5), "wide_space_metal1")
    assert bad[1] == pytest.approx(0.21, abs=1e-3) and not bad[4]


def test_wide_space_picks_the_smaller_side_either_order(tmp_path):
    key = "wide_space_metal3_w0.39"
    a = draw(tmp_path, [("Metal3", 0, 0, 5, 0.5), ("Metal3", 0, 0.8, 5, 1.0),
                        ("Metal3", 0, -0.45, 5, -0.25)], "a.gds")     # 0.30 above, 0.25 below
    b = draw(tmp_path, [("Metal3", 0, 0, 5, 0.5), ("Metal3", 0, 0.75, 5, 0.95),
                        ("Metal3", 0, -0.5, 5, -0.3)], "b.gds")       # 0.25 above, 0.30 below
    assert fig(a, key)[1] == pytest.approx(0.25, abs=1e-3)
    assert fig(b, key)[1] == pytest.approx(0.25, abs=1e-3)


def test_missing_and_garbled_layouts_fail(tmp_path):
    with pytest.raises(lr.RuleError):
        lr.figures(tmp_path / "none.gds")
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a layout at all")
    with pytest.raises(lr.RuleError):
        lr.figures(junk)
    assert lr.main([str(junk)]) == 2


def test_main_exit_codes(tmp_path, capsys):
    assert lr.main([str(tie_case(tmp_path, 12))]) == 0
    assert "lu_b_tie_distance_um = 11.000" in capsys.readouterr().out
    assert lr.main([str(wide_case(tmp_path, "Metal2", 0.5, 0.235))]) == 1
