"""munsdm measurement code: figures that the benches print."""
import sys


def fail(tool, err):
    """Say why a figure could not be made, on stderr and in the bench's log (stdout), and give
    the exit code of a failed measurement: a check that cannot run prints no number."""
    print(f"{tool}: error: {err}", file=sys.stderr)
    print(f"{tool}: error: {err}")
    return 2
