"""Own checks of the benches, beside the figures that signoff judges.

A failed check makes the bench exit non-zero, unless signoff/pending lists its key
(BENCH.CHECK, for example counter.miscounts) with a reason.
"""

import sys

from eldtick.netlist import ROOT

PENDING = ROOT / "signoff" / "pending"


def listed(key):
    """True when signoff/pending has a row for this key."""
    if not PENDING.exists():
        raise RuntimeError(f"{PENDING} is missing")
    for line in PENDING.read_text().splitlines():
        words = line.split()
        if words and not line.startswith("#") and words[0] == key:
            if len(words) < 2:
                raise RuntimeError(f"signoff/pending: {key} has no reason")
            return True
    return False


def check(key, passed, detail):
    """Report one own check; a failure not listed in signoff/pending ends the bench."""
    if passed:
        return
    if listed(key):
        print(f"{key}: failed, listed in signoff/pending: {detail}")
        return
    sys.exit(f"{key}: failed: {detail}")
