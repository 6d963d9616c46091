# ---------------------------------------------------------------------------
# test_pdlate.py: the pdlate bench's pairs and its reading of them
# ---------------------------------------------------------------------------
import pytest

from bench import pdlate
from bench.run import BenchError

VDD = 1.8


def output(pairs, fired, late):
    """ngspice's measure lines for the tested pairs, from {skew_ps: bool} tables."""
    lines = []
    for i, (s, tested) in enumerate(pairs):
        if tested:
            k = round(s * 1e12)
            lines.append(f"ck{i}                =  {1.75 if fired[k] else 0.2:e} at=  1e-09")
            lines.append(f"sg{i}                =  {1.79 if late[k] else 1e-6:e}")
    return "\n".join(lines) + "\n"


def test_each_tested_pair_follows_its_opposite():
    pairs = pdlate.sequence()
    assert len(pairs) == 4 * len(pdlate.SKEWS_PS)
    for (before, set_pair), (tested, is_tested) in zip(pairs[::2], pairs[1::2]):
        assert not set_pair and is_tested
        assert before * tested < 0
        assert abs(before) == pytest.approx(pdlate.SET_PS * 1e-12)


def test_a_flop_that_never_samples_late_pairs():
    pairs = pdlate.sequence()
    skews = [round(s * 1e12) for s, t in pairs if t]
    fired = {k: k < 0 for k in skews}
    late = {k: False for k in skews}
    _, missed, wrong, reads = pdlate.judge(output(pairs, fired, late), pairs, VDD)
    assert sorted(missed) == sorted(pdlate.SKEWS_PS)
    assert sorted(wrong) == [100, 150, 200, 300]
    assert reads == {"late": None, "early": 10}


def test_flip_at_60_ps_late():
    pairs = pdlate.sequence()
    skews = [round(s * 1e12) for s, t in pairs if t]
    fired = {k: True for k in skews}
    late = {k: k >= 60 for k in skews}
    _, missed, wrong, reads = pdlate.judge(output(pairs, fired, late), pairs, VDD)
    assert missed == [] and wrong == []
    assert reads == {"late": 60, "early": 10}


def test_swapped_sign_is_wrong_on_both_sides():
    pairs = pdlate.sequence()
    skews = [round(s * 1e12) for s, t in pairs if t]
    fired = {k: True for k in skews}
    late = {k: k < 0 for k in skews}
    _, missed, wrong, reads = pdlate.judge(output(pairs, fired, late), pairs, VDD)
    assert len(wrong) == 8
    assert reads == {"late": None, "early": None}


def test_missing_or_failed_measure_fails():
    pairs = pdlate.sequence()
    skews = [round(s * 1e12) for s, t in pairs if t]
    text = output(pairs, {k: True for k in skews}, {k: k > 0 for k in skews})
    with pytest.raises(BenchError):
        pdlate.judge(text.replace("ck1 ", "cx1 "), pairs, VDD)
    with pytest.raises(BenchError):
        pdlate.judge(text + "sg1 failed\n", pairs, VDD)


def test_failed_measure_of_a_longer_name_is_not_taken_for_this_one():
    pairs = pdlate.sequence()
    skews = [round(s * 1e12) for s, t in pairs if t]
    text = output(pairs, {k: True for k in skews}, {k: k > 0 for k in skews})
    assert pdlate.measured(text + "sg100 failed\n", "sg1") > 0.9
    with pytest.raises(BenchError):
        pdlate.measured(text + "sg1 failed\n", "sg1")

