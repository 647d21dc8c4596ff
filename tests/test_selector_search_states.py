# ---------------------------------------------------------------------------
# test_selector_search_states.py  Ranking and constraints of the second search
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import selector_search_states as search

CORNERS = search.SEARCH_CORNERS


def result(iip3=30.0, rl=11.5, il=2.0, drift=0.03, steps=(6.0, 12.0, 18.0, 24.0)):
    return search.Result(
        iip3={(step, name): iip3 for step in search.STEPS for name in CORNERS},
        rl={name: rl for name in CORNERS}, il={name: il for name in CORNERS},
        drift={name: drift for name in CORNERS}, steps=dict(zip(search.STEPS, steps)),
        parts={})


def offsets(iip3=0.0, rl=0.0, il=0.0):
    return search.Offsets(iip3={(step, name): iip3 for step in search.STEPS for name in CORNERS},
                          rl={name: rl for name in CORNERS}, il={name: il for name in CORNERS})


@pytest.mark.parametrize("low, high", [((24, "slow_hot"), (6, "tt")),
                                       ((6, "tt"), (24, "slow_hot"))])
def test_score_is_the_lowest_state_and_corner(low, high):
    # one state and corner 2 dB under the rest, the other one 2 dB over, in
    # both orders, and an offset that moves every figure by -0.5 dB
    figures = result()
    figures.iip3[low] = 28.0
    figures.iip3[high] = 32.0
    assert search.score(figures, offsets(iip3=-0.5)) == pytest.approx(27.5)


def test_offset_of_one_state_moves_only_that_state():
    shifts = offsets()
    shifts.iip3[(18, "fast_hot_low")] = -3.0
    assert search.score(result(), shifts) == pytest.approx(27.0)


def test_constraints():
    base = result(rl=11.0)
    assert search.violations(result(rl=10.85), base, offsets(rl=0.2)) == []

    # return loss 0.25 dB below the design before, and under the floor at slow_hot
    missed = search.violations(result(rl=10.75), base, offsets(rl=0.2))
    assert "rl tt" in missed and "rl floor slow_hot" in missed
    assert search.violations(result(il=2.21), base, offsets()) == [f"il {n}" for n in CORNERS]
    assert "drift slow_hot" in search.violations(result(drift=0.16), base, offsets())
    shifted = result(steps=(6.0, 12.0, 18.0, 23.89))
    assert search.violations(shifted, base, offsets()) == ["step tt"]
    assert search.step_shift(shifted, base) == pytest.approx(0.11)


def test_design_keeps_the_on_resistance_sum():
    design = search.current()
    wider = design.with_input(24, 1.5)
    before = 1 / design.width("in", 24) + 1 / design.width("out", 24)
    after = 1 / wider.width("in", 24) + 1 / wider.width("out", 24)
    assert wider.width("in", 24) == pytest.approx(1.5 * search.TODAY[("in", 24)])
    assert after == pytest.approx(1 / search.TODAY[("in", 24)] + 1 / search.TODAY[("out", 24)])
    assert before == pytest.approx(after, rel=1e-3)
    with pytest.raises(ValueError, match="no output switch balances"):
        design.with_input(24, 0.4)

    exchanged = design.exchanged(18)
    assert exchanged.width("in", 18) == design.width("out", 18)
    assert exchanged.width("out", 18) == design.width("in", 18)


def test_missing_extracted_figure_fails(monkeypatch):
    monkeypatch.setitem(search.EXTRACTED_RL, "slow_hot", None)
    with pytest.raises(ValueError, match="no extracted figure for \\[\\('rl', 'slow_hot'\\)\\]"):
        search.offsets_of(result())


def test_garbled_cells_fail(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    for side in ("in", "out"):
        (tmp_path / "cells" / f"selector_{side}.spice").write_text(
            "XM0           COM       gate0        P0        VSS sg13_lv_nmos w=73.65u l=0.13u\n")
    (tmp_path / "cells" / "att_core.spice").write_text(
        "* -6 dB branch  f1 0.22, fy 0.1267, strips 1.31 um long\n")
    monkeypatch.setattr(search, "ROOT", tmp_path)
    with pytest.raises(ValueError, match="give 2 switch widths, not 10"):
        search.cell_widths()
    with pytest.raises(ValueError, match="fractions for branches \\[6\\]"):
        search.cell_fractions()
