"""Fails a deck bench whose count of faults is not zero. Usage: zero_figure.py KEY FIGURE."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eldtick.checks import check  # noqa: E402


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: zero_figure.py KEY FIGURE (for example amp.sign_faults sign_faults)")
    key, figure = argv
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    found = re.findall(rf"^{re.escape(figure)}\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
    if not found:
        sys.exit(f"{key}: no {figure} figure in {log}")
    faults = float(found[-1])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    check(key, faults == 0, f"{figure} = {faults:g} at {corner}")


if __name__ == "__main__":
    main(sys.argv[1:])
