#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# codemap.py        tap settings to driver group selects
# ------------------------------------------------------------------------------
import sys

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------
HALF_UNITS = (16, 12, 8, 8, 4, 4, 4, 4, 2, 2, 1, 1)
IDLE_HIGH  = tuple(group in (0, 2, 4, 6, 10) for group in range(12))
TOTAL_HALF = sum(HALF_UNITS)
SWING_IDLE = (0, 4, 8, 16)

# sel[2g+1:2g] of group g
IDLE, MAIN, PRE, POST = 0, 1, 2, 3


def _assign(targets):
    """Return one role per group meeting the half-unit targets, or None."""
    roles = [MAIN] * 12
    left = dict(targets)

    def search(group):
        if group == 12:
            return all(value == 0 for value in left.values())
        weight = HALF_UNITS[group]
        idle_key = "high" if IDLE_HIGH[group] else "low"
        for role, key in ((IDLE, idle_key), (PRE, "pre"), (POST, "post"), (MAIN, None)):
            if key is not None and left[key] < weight:
                continue
            if key is not None:
                left[key] -= weight
            roles[group] = role
            rest = sum(HALF_UNITS[group + 1:])
            if sum(left.values()) <= rest and search(group + 1):
                return True
            if key is not None:
                left[key] += weight
        return False

    return roles if search(0) else None


def select_bits(pre, post, swing):
    """Return sel0..sel23 for pre units, post half-units and swing code."""
    if not (0 <= pre <= 7 and 0 <= post <= 31 and 0 <= swing <= 3):
        raise ValueError(f"setting out of range: pre {pre} post {post} swing {swing}")
    idle = SWING_IDLE[swing]
    main_half = TOTAL_HALF - 2 * pre - post - 2 * idle
    if main_half < 0:
        raise ValueError(f"main weight negative: pre {pre} post {post} swing {swing}")
    if main_half <= post:
        raise ValueError(f"main weight not above post: pre {pre} post {post} swing {swing}")
    roles = _assign({"pre": 2 * pre, "post": post, "high": idle, "low": idle})
    if roles is None:
        raise ValueError(f"cannot be built: pre {pre} post {post} swing {swing}")
    bits = []
    for role in roles:
        bits += [role & 1, role >> 1]
    return bits


def weights(sel):
    """Return (pre, main, post, idle_high, idle_low) in units for 24 select bits."""
    if len(sel) != 24:
        raise ValueError("need 24 select bits")
    sums = [0, 0, 0, 0, 0]
    for group in range(12):
        role = sel[2 * group] | (sel[2 * group + 1] << 1)
        index = {PRE: 0, MAIN: 1, POST: 2}.get(role, 3 if IDLE_HIGH[group] else 4)
        sums[index] += HALF_UNITS[group]
    return tuple(value / 2 for value in sums)


# ------------------------------------------------------------------------------
# Enumeration
# ------------------------------------------------------------------------------
def main():
    nonnegative = buildable = applied = 0
    for swing in range(4):
        for pre in range(8):
            for post in range(32):
                idle = SWING_IDLE[swing]
                main_half = TOTAL_HALF - 2 * pre - post - 2 * idle
                if main_half < 0:
                    continue
                nonnegative += 1
                roles = _assign({"pre": 2 * pre, "post": post, "high": idle, "low": idle})
                if roles is None:
                    continue
                buildable += 1
                if main_half <= post:
                    continue
                bits = select_bits(pre, post, swing)
                check = weights(bits)
                if check != (pre, main_half / 2, post / 2, idle / 2, idle / 2):
                    raise SystemExit(f"weight mismatch at pre {pre} post {post} swing {swing}")
                applied += 1
    print(f"settings_nonnegative_main = {nonnegative}")
    print(f"settings_buildable = {buildable}")
    print(f"settings_main_above_post = {applied}")
    return 0 if buildable == nonnegative else 1


if __name__ == "__main__":
    sys.exit(main())
