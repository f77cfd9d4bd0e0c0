"""The free-running bench, run by make band-check, since no row of the specification uses its figure."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import accuracy, codes, design, model, spice
from . import lock

BAND_GHZ = spice.HELD_LIMITS["band"][1:3]

# edges counted on reset; the first ones are left out while the ring starts from in = 0 V
FIRST_EDGE = accuracy.DARK_FIRST_EDGE
LAST_EDGE = accuracy.DARK_LAST_EDGE
STOP_NS = accuracy.DARK_STOP_NS


class BenchError(RuntimeError):
    pass


def deck(vdd, code, vauto, header, netlist):
    return f"""* free-running ring, no light, vauto held, written by potlock.benches.free_running
.include {header}
.include {netlist}
.options num_threads=1
Vdd vdd 0 {vdd}
{accuracy.code_bits(code, vdd)}
Cphotodiode in 0 {model.PHOTODIODE_F}
Xdut in out c0 c1 c2 c3 c4 c5 vdd 0 clock_receiver
Cload out 0 {model.OUT_LOAD_F}
Vhold xdut.vauto 0 {vauto}
.ic v(in)=0
.control
tran 10p {STOP_NS}n
meas tran first when v(xdut.reset)={vdd / 2} rise={FIRST_EDGE}
meas tran last when v(xdut.reset)={vdd / 2} rise={LAST_EDGE}
.endc
.end
"""


def frequency(output):
    found = spice.measures(output, ["first", "last"])
    span = found["last"] - found["first"]
    if span <= 0:
        raise BenchError(f"edge {LAST_EDGE} does not come after edge {FIRST_EDGE}")
    return (LAST_EDGE - FIRST_EDGE) / span / 1e9


def setting(corner, code=None, vauto=None):
    """The corner's committed code and settled vauto, or the trial values that the lock search passes."""
    try:
        committed_code, _ = lock.setting(corner, None if code is None else str(code))
        if vauto is None:
            vauto = codes.settled()[corner]["vauto"]
    except (lock.BenchError, codes.CodesError) as error:
        raise BenchError(str(error)) from None
    return committed_code, vauto


def run(name, netlist, folder, code=None, vauto=None):
    """One run at a corner of the specification, in its own folder with the kit's models for it."""
    corner = spice.corners()[name]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(corner) + "\n")
    code, vauto = setting(name, code, vauto)
    output = spice.run(folder / "run", "free_running",
                       deck(corner["vdd"], code, vauto, header.resolve(), Path(netlist).resolve()))
    return frequency(output)


def earlier(name, netlist, folder):
    """The frequency of the dark run at the corner's committed code and settled vauto that make
    accuracy-extracted left in folder, or None where it left none with the same deck and cells.

    Its deck carries an idle inverter for the trip point, which leaves the ring's edges the same to the
    last printed digit ("Run time", section "Work done twice").
    """
    code, vauto = setting(name)
    step_ps = accuracy.EXTRACTED_DARK_STEP_PS
    try:
        cells = accuracy.extracted_cells(netlist, design.load(design.VIEW))
    except (accuracy.AccuracyError, design.DesignError) as error:
        raise BenchError(str(error)) from None
    output = spice.earlier(Path(folder) / accuracy.dark_tag(name, code, vauto, step_ps, "extracted_"), "run",
                           accuracy.dark_deck(spice.corners()[name], code, vauto, step_ps), {"cells.spice": cells})
    return None if output is None else frequency(output)


def every_corner(netlist, folder, jobs, reuse=None):
    """Each corner at its committed code and vauto, with its figure written where held.py reads it, and
    whether it was taken from an earlier run in reuse."""

    def one(name):
        value = None if reuse is None else earlier(name, netlist, reuse)
        taken = value is not None
        if not taken:
            value = run(name, netlist, Path(folder) / name)
        (Path(folder) / name).mkdir(parents=True, exist_ok=True)
        (Path(folder) / name / "command.log").write_text(f"frequency_ghz = {value:.4f}\n")
        return name, (value, taken)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, spice.corners()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m potlock.benches.free_running",
                                     description="Dark ring frequency at the committed code.")
    parser.add_argument("--corner", help="one corner of the specification")
    parser.add_argument("--every-corner", action="store_true", help="every corner, each at its committed code")
    parser.add_argument("--code", type=int, help="trial code in place of the committed one")
    parser.add_argument("--vauto", type=float, help="held vauto in place of the committed one")
    parser.add_argument("--netlist", default="build/extracted/clock_receiver.spice")
    parser.add_argument("--folder", help="run folder")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once with --every-corner, one thread each")
    parser.add_argument("--reuse", help="with --every-corner, take the dark runs that make accuracy-extracted left "
                                        "in this folder where their decks and cells are the same")
    arguments = parser.parse_args(argv)
    if arguments.every_corner == bool(arguments.corner):
        parser.error("give either --corner or --every-corner")
    if arguments.reuse and not arguments.every_corner:
        parser.error("--reuse needs --every-corner")
    try:
        if arguments.every_corner:
            found = every_corner(arguments.netlist, arguments.folder or "build/band", arguments.jobs, arguments.reuse)
            for name, (value, taken) in found.items():
                source = f", from {arguments.reuse}" if taken else ""
                print(f"{name:9s} frequency_ghz = {value:.4f}{source}")
            return 0
        value = run(arguments.corner, arguments.netlist,
                    arguments.folder or f"build/benches/free_running/{arguments.corner}",
                    arguments.code, arguments.vauto)
    except KeyError as error:
        print(f"potlock.benches.free_running: {error.args[0]} is not a corner", file=sys.stderr)
        return 2
    except (BenchError, spice.SpiceError, codes.CodesError, ValueError) as error:
        print(f"potlock.benches.free_running: {error}", file=sys.stderr)
        return 2
    print(f"frequency_ghz = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
