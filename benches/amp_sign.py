"""Fails the amp bench when the OTA's output current takes the wrong sign (amp.sign_faults)."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eldtick.checks import check  # noqa: E402


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    found = re.findall(r"^sign_faults\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
    if not found:
        sys.exit(f"amp.sign_faults: no sign_faults figure in {log}")
    faults = float(found[-1])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    check("amp.sign_faults", faults == 0,
          f"{faults:g} points of the V_H sweep at {corner} drive VCTL the wrong way")


if __name__ == "__main__":
    main()
