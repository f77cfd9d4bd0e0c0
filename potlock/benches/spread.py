"""The delay Monte Carlo after a sign-off run: the samples' offset and sigma, and the nominal held to its record."""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import codes, spice

FIGURE = "pulse_to_edge_ps"
ROW = "delay_spread"
CORNER = "tt"

# How far the delay bench without mismatch may lie from the nominal of design/codes.json (design
# review U2). It is our own bound; the row delay_spread holds the samples within 15 ps of that nominal.
NOMINAL_LIMIT_PS = 0.5

# figures that the study correlates with the delay
BESIDE = ("trip_margin_mv", "vauto_v", "trip_mv")


class SpreadError(RuntimeError):
    pass


@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma


def sample_count(limits=spice.LIMITS):
    """The sample count of the specification's delay_spread row."""
    try:
        with open(limits, "rb") as handle:
            rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
        count = rows[ROW]["samples"]
    except OSError as error:
        raise SpreadError(f"cannot read the specification {limits}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError):
        raise SpreadError(f"the specification {limits} has no readable {ROW} row with samples") from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise SpreadError(f"the {ROW} row asks for {count!r} samples")
    return count


def printed(log, names):
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise SpreadError(f"cannot read {log}: {error.strerror}") from None
    try:
        return spice.measures(text, names, str(log))
    except spice.SpiceError as error:
        raise SpreadError(str(error)) from None


def samples(folder, count, names=(FIGURE,)):
    """Each sample's printed figures, in seed order; a sample that printed none fails."""
    return [printed(Path(folder) / f"{CORNER}_sample_{seed}" / "command.log", names) for seed in range(1, count + 1)]


def spread(values):
    """Mean and sigma with the n - 1 divisor, as signoff reports them."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise SpreadError(f"{values.size} samples give no sigma")
    return Spread(float(np.mean(values)), float(np.std(values, ddof=1)))


def stale(nominal_ps, limit_ps=NOMINAL_LIMIT_PS):
    """Why the recorded nominal cannot stand, or nothing."""
    if abs(nominal_ps) > limit_ps:
        return (f"the delay bench without mismatch lies {nominal_ps:+.3f} ps from the nominal of design/codes.json, "
                f"more than {limit_ps:g} ps, so the nominal is stale; run python -m potlock.benches.settled")
    return ""


def committed_code(path=codes.CODES):
    entry = codes.load(path).get(CORNER)
    if entry is None:
        raise SpreadError(f"{path} has no code for {CORNER}")
    return entry["code"]


def code_changes(found, nominal_code, committed):
    """Runs that printed another DAC code than the committed one (design review S1)."""
    runs = [("the nominal run", nominal_code)]
    runs += [(f"sample {seed}", entry["dac_code"]) for seed, entry in enumerate(found, 1)]
    return [f"{run} ran at code {code:g}, not the committed {committed}" for run, code in runs if code != committed]


def correlation(first, second):
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if np.std(first) == 0 or np.std(second) == 0:
        return float("nan")
    return float(np.corrcoef(first, second)[0, 1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m potlock.benches.spread",
                                     description="Offset and sigma of the delay samples, and the nominal held "
                                                 f"within {NOMINAL_LIMIT_PS:g} ps of its record.")
    parser.add_argument("folder", help="the delay bench's run folders from signoff")
    arguments = parser.parse_args(argv)
    try:
        nominal = printed(Path(arguments.folder) / CORNER / "command.log", [FIGURE, "dac_code"])
        found = samples(arguments.folder, sample_count(), (FIGURE, "dac_code", *BESIDE))
        offsets = [entry[FIGURE] for entry in found]
        result = spread(offsets)
        changes = code_changes(found, nominal["dac_code"], committed_code())
    except (SpreadError, spice.SpiceError, codes.CodesError) as error:
        print(f"potlock.benches.spread: {error}", file=sys.stderr)
        print("spread: FAIL, not judged")
        return 2

    print(f"spread: {len(found)} samples at {CORNER}, mean offset {result.mean:+.3f} ps, sigma {result.sigma:.3f} ps, "
          f"3 sigma {3 * result.sigma:.3f} ps")
    print(f"spread: the samples' ends lie at {result.low:+.3f} ps and {result.high:+.3f} ps from the nominal")
    for name in BESIDE:
        beside = [entry[name] for entry in found]
        print(f"spread: correlation of the offset with {name} {correlation(offsets, beside):+.3f}")
    print(f"spread: the bench without mismatch lies {nominal[FIGURE]:+.3f} ps from the recorded nominal")
    reasons = [reason for reason in [stale(nominal[FIGURE]), *changes] if reason]
    for reason in reasons:
        print(f"spread: {reason}")
    print(f"spread: the nominal and the codes {'FAIL' if reasons else 'PASS'}")
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
