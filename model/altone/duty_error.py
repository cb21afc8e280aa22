"""The seed whose duty cycle lies farthest from 50 %, and its error."""

import math
import sys

from altone.measure import MeasureError


def farthest(duties):
    """Index of the duty in percent farthest from 50, the first of equals."""
    if not duties:
        raise MeasureError("no duty cycle given")
    if not all(math.isfinite(duty) and 0 < duty < 100 for duty in duties):
        raise MeasureError(f"a duty cycle lies outside 0 to 100 %: {duties}")
    errors = [abs(duty - 50) for duty in duties]
    return errors.index(max(errors))


def main(argv):
    try:
        duties = [float(word) for word in argv]
    except ValueError as error:
        raise MeasureError(f"garbled duty cycle: {error}") from None
    index = farthest(duties)
    print(f"index = {index}")
    print(f"duty_pct = {duties[index]:.4f}")
    print(f"error_pct = {duties[index] - 50:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
