# =============================================================================
# logic.py   Summary lines of the Icarus logic benches
# =============================================================================

import re

from caudal.measure import MeasureError

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")


def parse_summary(text, names):
    """Values of the summary lines `name = integer`; every name exactly once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise MeasureError(f"{name} has no count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no summary line for {', '.join(missing)}")
    return found
