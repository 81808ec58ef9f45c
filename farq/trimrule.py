"""The trim loop's search rule as the logic runs it, on decisions supplied by the caller."""

MID = 16
BITS = 5
CODES = 32
PHASES = 4
PASSES = 6


def search(decide):
    """One output's 5-bit search from mid code in each chop state; returns the new code and the decisions.

    decide(chop, code) is det for the output under search with that code. det
    high clears the bit under trial, so the search ends on the last code read
    low in each chop state, and the new code is the midpoint of the two flip
    codes, each one above its last low code.
    """
    last_low = []
    decisions = 0
    for chop in (0, 1):
        code = MID
        for bit in reversed(range(BITS)):
            tried = 1 << bit
            det = decide(chop, code)
            if det not in (0, 1):
                raise ValueError(f"a decision must be 0 or 1, got {det!r}")
            decisions += 1
            decided = code & ~tried if det else code
            if bit:
                code = decided | (tried >> 1)
        last_low.append(decided)
    return min(CODES - 1, (last_low[0] + last_low[1] + 2) >> 1), decisions


def trim(decide, passes=PASSES):
    """Duties of all four outputs, then skews of ck90, ck180 and ck270, repeated while a code moves.

    decide(kind, index, chop, skew_codes, duty_codes) is det with those codes
    in place, kind 'duty' or 'skew'. Returns the skew codes, duty codes,
    decisions taken and skew passes run.
    """
    skew = [MID] * PHASES
    duty = [MID] * PHASES
    decisions = 0

    for index in range(PHASES):
        def duty_decision(chop, code, index=index):
            trial = list(duty)
            trial[index] = code
            return decide("duty", index, chop, list(skew), trial)
        duty[index], count = search(duty_decision)
        decisions += count

    for run in range(passes):
        moved = False
        for index in range(1, PHASES):
            def skew_decision(chop, code, index=index):
                trial = list(skew)
                trial[index] = code
                return decide("skew", index, chop, trial, list(duty))
            code, count = search(skew_decision)
            decisions += count
            moved |= code != skew[index]
            skew[index] = code
        if not moved:
            break
    return skew, duty, decisions, run + 1
