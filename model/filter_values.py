# ============================================================================
# filter_values.py    Loop filter values read from its netlist
# ============================================================================

import re
from pathlib import Path

NETLIST = Path(__file__).resolve().parent.parent / "spice" / "pll_filter.sp"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
ELEMENT = re.compile(r"^(Rz|Cz|Cp)\s+\S+\s+\S+\s+\{([0-9.]+)(meg|[fpnumk]?)\*(r_scale|c_scale)\}", re.M | re.I)


def filter_values(r_scale=1.0, c_scale=1.0, path=NETLIST):
    """RZ, CZ and CP of the filter netlist, each with its corner's spread."""
    found = {}
    for name, number, suffix, scale in ELEMENT.findall(Path(path).read_text()):
        value = float(number) * SUFFIX[suffix.lower()]
        found[name.lower()] = value * (r_scale if scale == "r_scale" else c_scale)
    missing = {"rz", "cz", "cp"} - set(found)
    if missing:
        raise ValueError(f"{path} gives no value for {', '.join(sorted(missing))}")
    return found
