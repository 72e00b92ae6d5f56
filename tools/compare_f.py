import re
import sys
from pathlib import Path

LINE = re.compile(r"^code +(\d+): f ([\d.]+) GHz", re.MULTILINE)
BOUND_PCT = 0.05


class CompareError(ValueError):
    pass


def frequencies(text):
    """f (GHz) at codes 0 to 31 from a core_trim log."""
    found = {int(code): float(f) for code, f in LINE.findall(text)}
    if sorted(found) != list(range(32)):
        raise CompareError(f"the log gives f at {len(found)} of the 32 codes")
    return [found[code] for code in range(32)]


def largest_difference(reference, other):
    """Largest |other / reference - 1| over the codes (%), and its code."""
    errors = [abs(b / a - 1) * 100 for a, b in zip(reference, other)]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return errors[worst], worst


def main(pairs):
    failed = False
    for reference, other in pairs:
        error, code = largest_difference(frequencies(Path(reference).read_text()), frequencies(Path(other).read_text()))
        failed |= error > BOUND_PCT
        print(f"{other} against {reference}: largest difference {error:.4f} % at code {code}"
              f" ({'within' if error <= BOUND_PCT else 'over'} {BOUND_PCT} %)")
    return 1 if failed else 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if not arguments or len(arguments) % 2:
        print("usage: compare_f.py REFERENCE_LOG OTHER_LOG [REFERENCE_LOG OTHER_LOG ...]", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(zip(arguments[::2], arguments[1::2])))
    except (OSError, CompareError) as error:
        print(f"compare_f: {error}", file=sys.stderr)
        sys.exit(2)
