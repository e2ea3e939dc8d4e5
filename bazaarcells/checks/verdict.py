import sys


def over_bound(error_pct, bound):
    return not abs(error_pct) <= bound


def judge(check, rows, bound, bound_text):
    """Prints each (line, error %) row, marks those over the bound, and returns the exit status."""
    misses = 0
    for line, error_pct in rows:
        miss = over_bound(error_pct, bound)
        misses += miss
        print(f"{line} {error_pct:8.3f}{'  over the bound' if miss else ''}")
    print(f"bound: {bound_text}")
    if misses:
        print(f"{check}: {misses} row(s) over the bound", file=sys.stderr)
        return 1
    print(f"{check}: pass")
    return 0
