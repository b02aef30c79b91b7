"""Figure lines and failure handling shared by the command-line tools."""

import argparse
import math
import sys

from kohdelay.wrdata import MeasureError


class Parser(argparse.ArgumentParser):
    # a usage error must stay one line on stderr like every other failure
    def error(self, message):
        raise MeasureError(message)


def emit(figures):
    """Print (name, value, decimals) as `name = number` lines, the form signoff reads.

    Every value is checked before the first line goes out, so a bad figure leaves none.
    """
    lines = []
    for name, value, decimals in figures:
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
        lines.append(f"{name} = {round(value, decimals) + 0.0:.{decimals}f}")
    print("\n".join(lines))


def run(main, argv=None):
    """Run main(argv); every failure becomes one line on stderr and exit status 1."""
    try:
        main(sys.argv[1:] if argv is None else argv)
    except Exception as error:
        sys.stdout.flush()
        known = isinstance(error, (MeasureError, OSError, ValueError))
        reason = str(error) if known else f"{type(error).__name__}: {error}"
        print("error: " + " ".join(reason.split()), file=sys.stderr)
        return 1
    return 0
