import os
import re
import sys
from pathlib import Path

# Every bench ends its control script with this line, so that a log without it was cut short.
END_MARK = "run complete"

# Messages of ngspice that signoff lets pass but that void a figure of ours: a stored state that names a
# missing net, an operating point that needed stepping or a transient to converge, a singular matrix.
COUNTS = (
    ("log_nodeset_warnings", re.compile(r"Nodeset on non-existent node")),
    ("log_gmin_stepping", re.compile(r"Starting (dynamic |true |spice3 )?gmin stepping|Go directly to gmin stepping")),
    ("log_source_stepping", re.compile(r"Starting (true )?source stepping")),
    ("log_singular_matrix", re.compile(r"singular matrix|Matrix is SINGULAR", re.IGNORECASE)),
    ("log_transient_op", re.compile(r"Transient op started")),
)


class LogError(Exception):
    """A run log that cannot be counted."""


def counts(text):
    """Each count of COUNTS in a complete run log; a log without END_MARK on a line of its own fails."""
    lines = text.splitlines()
    if not any(line.strip() == END_MARK for line in lines):
        raise LogError(f"the run log has no line '{END_MARK}': the run was cut short or the bench "
                       "does not end with it")
    return {name: sum(1 for line in lines if pattern.search(line)) for name, pattern in COUNTS}


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) > 1:
        print("usage: python3 -m frast.runlog [RUN.log]  (default: $SIGNOFF_DIR/run.log)", file=sys.stderr)
        return 2
    if arguments:
        path = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("frast.runlog: no log named and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        found = counts(path.read_text(errors="replace"))
    except FileNotFoundError:
        print(f"frast.runlog: the run log {path} is missing", file=sys.stderr)
        return 2
    except LogError as error:
        print(f"frast.runlog: {path}: {error}", file=sys.stderr)
        return 2
    for name, count in found.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
