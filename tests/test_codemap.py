# ------------------------------------------------------------------------------
# test_codemap.py   tap-setting to group-select map
# ------------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import codemap  # noqa: E402

UNITS = (8, 6, 4, 4, 2, 2, 2, 2, 1, 1, 0.5, 0.5)
IDLE_HIGH_GROUPS = (0, 2, 4, 6, 10)


def settings():
    for swing in range(4):
        for pre in range(8):
            for post in range(32):
                yield pre, post, swing


def independent_sum(bits):
    """Units per role, summed from the group sizes written out above."""
    totals = {"pre": 0.0, "main": 0.0, "post": 0.0, "high": 0.0, "low": 0.0}
    for group, units in enumerate(UNITS):
        role = bits[2 * group] + 2 * bits[2 * group + 1]
        if role == 0:
            totals["high" if group in IDLE_HIGH_GROUPS else "low"] += units
        else:
            totals[("main", "pre", "post")[role - 1]] += units
    return totals


def test_idle_sets():
    high = sum(u for g, u in enumerate(UNITS) if codemap.IDLE_HIGH[g])
    low = sum(u for g, u in enumerate(UNITS) if not codemap.IDLE_HIGH[g])
    assert high == 16.5 and low == 16.5
    assert [g for g in range(12) if codemap.IDLE_HIGH[g]] == list(IDLE_HIGH_GROUPS)
    assert tuple(h / 2 for h in codemap.HALF_UNITS) == UNITS


def test_every_setting():
    applied = 0
    for pre, post, swing in settings():
        idle_half = codemap.SWING_IDLE[swing]
        main_half = 66 - 2 * pre - post - 2 * idle_half
        if main_half < 0 or main_half <= post:
            with pytest.raises(ValueError):
                codemap.select_bits(pre, post, swing)
            continue
        bits = codemap.select_bits(pre, post, swing)
        assert len(bits) == 24 and set(bits) <= {0, 1}
        totals = independent_sum(bits)
        assert totals == {"pre": pre, "main": main_half / 2, "post": post / 2,
                          "high": idle_half / 2, "low": idle_half / 2}, (pre, post, swing)
        applied += 1
    assert applied == 719


def nonnegative_main():
    """Settings with a non-negative main weight and their half-unit targets."""
    for pre, post, swing in settings():
        idle_half = codemap.SWING_IDLE[swing]
        if 66 - 2 * pre - post - 2 * idle_half >= 0:
            yield (pre, post, swing), {"pre": 2 * pre, "post": post, "high": idle_half, "low": idle_half}


def test_nonnegative_main_all_buildable():
    count = 0
    for setting, targets in nonnegative_main():
        assert codemap._assign(targets) is not None, setting
        count += 1
    assert count == 988


def one_pass(targets):
    """Each group in turn to its idle set, pre, post or main, never backing up."""
    left = dict(targets)
    roles = []
    for group, weight in enumerate(codemap.HALF_UNITS):
        for role, key in ((codemap.IDLE, "high" if codemap.IDLE_HIGH[group] else "low"),
                          (codemap.PRE, "pre"), (codemap.POST, "post"), (codemap.MAIN, None)):
            if key is None or left[key] >= weight:
                if key is not None:
                    left[key] -= weight
                roles.append(role)
                break
    return roles if all(value == 0 for value in left.values()) else None


# tx_codemap makes this single pass, so the search must never back up
def test_search_never_backs_up():
    count = 0
    for setting, targets in nonnegative_main():
        assert one_pass(targets) == codemap._assign(targets), setting
        count += 1
    assert count == 988


def test_one_pass_refuses_unbuildable():
    assert one_pass({"pre": 0, "post": 3, "high": 0, "low": 0}) is not None
    assert one_pass({"pre": 0, "post": 70, "high": 0, "low": 0}) is None


def test_weights_roundtrip_known():
    bits = codemap.select_bits(0, 0, 0)
    assert codemap.weights(bits) == (0, 33, 0, 0, 0)
    assert independent_sum([0] * 24) == {"pre": 0, "main": 0, "post": 0, "high": 16.5, "low": 16.5}
    assert codemap.weights([0] * 24) == (0, 0, 0, 16.5, 16.5)


@pytest.mark.parametrize("pre, post, swing", [
    (-1, 0, 0), (8, 0, 0), (0, -1, 0), (0, 32, 0), (0, 0, -1), (0, 0, 4),
    (7, 31, 3),            # main weight negative
    (0, 22, 0),            # main 44 half-units, above post
    (7, 18, 0),            # main 20, above 18
    (7, 19, 0),            # main 19 equals post
    (3, 30, 0),            # main 30 equals post
])
def test_out_of_range_or_main_not_above_post(pre, post, swing):
    idle_half = codemap.SWING_IDLE[swing] if 0 <= swing <= 3 else 0
    main_half = 66 - 2 * pre - post - 2 * idle_half
    if 0 <= pre <= 7 and 0 <= post <= 31 and 0 <= swing <= 3 and main_half > post:
        codemap.select_bits(pre, post, swing)
    else:
        with pytest.raises(ValueError):
            codemap.select_bits(pre, post, swing)


def test_weights_rejects_short_vector():
    with pytest.raises(ValueError):
        codemap.weights([0] * 23)
