"""Damaged copies of Liberty files, for the tests: the text span of one group."""


def group_span(lines, start):
    """0-based (first, last) lines of the group opening at 0-based line `start` (braces balanced)."""
    depth = 0
    for k in range(start, len(lines)):
        depth += lines[k].count("{") - lines[k].count("}")
        if depth == 0 and "{" in "".join(lines[start:k + 1]):
            return start, k
    raise AssertionError("unbalanced group")
