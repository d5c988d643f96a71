# ------------------------------------------------------------------------------
# spread_stats.py                   calibration spread statistics and record
# ------------------------------------------------------------------------------

import math
import re

import numpy as np

LIMIT_MV = 40.0
CODE_LOW = 0
CODE_HIGH = 63
BIN_MV = 1.0


class SpreadError(Exception):
    pass


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def summarize(errors_mv, codes, limit_mv=LIMIT_MV):
    """Spread of the residual error, misses and codes at the ends of the range."""
    errors = np.asarray(errors_mv, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if errors.size == 0:
        raise SpreadError("no samples")
    if errors.shape != codes.shape:
        raise SpreadError(f"{errors.size} errors against {codes.size} codes")
    if not np.all(np.isfinite(errors)):
        raise SpreadError("an error value is not finite")
    if np.any(codes < CODE_LOW) or np.any(codes > CODE_HIGH):
        raise SpreadError("a code lies outside 0 to 63")
    return {
        "count": int(errors.size),
        "mean_mv": float(errors.mean()),
        "sigma_mv": float(errors.std(ddof=1)) if errors.size > 1 else 0.0,
        "min_mv": float(errors.min()),
        "max_mv": float(errors.max()),
        "outside": int(np.count_nonzero(np.abs(errors) > limit_mv)),
        "code_min": int(codes.min()),
        "code_max": int(codes.max()),
        "at_low_end": int(np.count_nonzero(codes == CODE_LOW)),
        "at_high_end": int(np.count_nonzero(codes == CODE_HIGH)),
    }


def histogram(values, width=BIN_MV):
    """Counts in bins of `width` whose edges are multiples of `width`."""
    data = np.asarray(values, dtype=float)
    if data.size == 0:
        raise SpreadError("no samples")
    if not np.all(np.isfinite(data)):
        raise SpreadError("a value is not finite")
    low = math.floor(data.min() / width)
    high = math.floor(data.max() / width) + 1
    edges = np.arange(low, high + 1) * width
    counts, _ = np.histogram(data, bins=edges)
    return [(float(edges[i]), float(edges[i + 1]), int(counts[i])) for i in range(len(counts))]


def code_counts(codes):
    values, counts = np.unique(np.asarray(codes, dtype=int), return_counts=True)
    return [(int(value), int(count)) for value, count in zip(values, counts)]


# ------------------------------------------------------------------------------
# Record text
# ------------------------------------------------------------------------------

SUMMARY_ROWS = [
    ("samples", "count", "{:d}"),
    ("failed simulations", "failed", "{:d}"),
    ("error mean (mV)", "mean_mv", "{:+.2f}"),
    ("error sigma (mV)", "sigma_mv", "{:.2f}"),
    ("error min (mV)", "min_mv", "{:+.2f}"),
    ("error max (mV)", "max_mv", "{:+.2f}"),
    ("outside 40 mV", "outside", "{:d}"),
    ("lowest code", "code_min", "{:d}"),
    ("highest code", "code_max", "{:d}"),
    ("at code 0", "at_low_end", "{:d}"),
    ("at code 63", "at_high_end", "{:d}"),
]


def format_corner(corner, title, summary, bins, codes):
    lines = [f"corner {corner}: {title}"]
    for label, key, style in SUMMARY_ROWS:
        lines.append(f"  {label:<22}{style.format(summary[key])}")
    lines.append("  histogram (mV)")
    for low, high, count in bins:
        lines.append(f"    {low:+7.1f} {high:+7.1f} {count:6d}")
    lines.append("  codes")
    for code, count in codes:
        lines.append(f"    {code:3d} {count:6d}")
    return "\n".join(lines)


CORNER = re.compile(r"^corner (\S+): (.*)$")
SUMMARY = re.compile(r"^  (\S.*?)\s{2,}([-+]?\d+(?:\.\d+)?)$")
BIN = re.compile(r"^    \s*([-+]\d+\.\d)\s+([-+]\d+\.\d)\s+(\d+)$")
CODE = re.compile(r"^    +(\d+) +(\d+)$")


def parse_record(text):
    """Corners of a record with their summary, histogram and codes."""
    labels = {label: key for label, key, _ in SUMMARY_ROWS}
    corners = {}
    current = None
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        match = CORNER.match(line)
        if match:
            current = {"title": match.group(2), "summary": {}, "histogram": [], "codes": []}
            corners[match.group(1)] = current
            section = "summary"
            continue
        if current is None or not line.strip():
            continue
        if line == "  histogram (mV)":
            section = "histogram"
            continue
        if line == "  codes":
            section = "codes"
            continue
        if section == "summary":
            match = SUMMARY.match(line)
            if not match or match.group(1) not in labels:
                raise SpreadError(f"line {number}: not a summary row: {line!r}")
            current["summary"][labels[match.group(1)]] = float(match.group(2))
        elif section == "histogram":
            match = BIN.match(line)
            if not match:
                raise SpreadError(f"line {number}: not a histogram bin: {line!r}")
            current["histogram"].append((float(match.group(1)), float(match.group(2)),
                                         int(match.group(3))))
        else:
            match = CODE.match(line)
            if not match:
                raise SpreadError(f"line {number}: not a code count: {line!r}")
            current["codes"].append((int(match.group(1)), int(match.group(2))))
    if not corners:
        raise SpreadError("the record holds no corner")
    for name, corner in corners.items():
        missing = [key for _, key, _ in SUMMARY_ROWS if key not in corner["summary"]]
        if missing:
            raise SpreadError(f"corner {name} lacks {', '.join(missing)}")
        if sum(count for _, _, count in corner["histogram"]) != corner["summary"]["count"]:
            raise SpreadError(f"corner {name}: histogram counts differ from the sample count")
    return corners
