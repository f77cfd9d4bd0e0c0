"""The free-running bench, run by make band-check, since no row of the specification uses its figure."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import accuracy, codes, model, spice
from . import lock

BAND_GHZ = spice.HELD_LIMITS["band"][1:3]

# edges counted on reset; the first ones are left out while the ring starts from in = 0 V
FIRST_EDGE = 5
LAST_EDGE = 25
STOP_NS = 30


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


def every_corner(netlist, folder, jobs):
    """Each corner at its committed code and vauto, with its figure written where held.py reads it."""

    def one(name):
        value = run(name, netlist, Path(folder) / name)
        (Path(folder) / name / "command.log").write_text(f"frequency_ghz = {value:.4f}\n")
        return name, value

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
    arguments = parser.parse_args(argv)
    if arguments.every_corner == bool(arguments.corner):
        parser.error("give either --corner or --every-corner")
    try:
        if arguments.every_corner:
            for name, value in every_corner(arguments.netlist, arguments.folder or "build/band",
                                            arguments.jobs).items():
                print(f"{name:9s} frequency_ghz = {value:.4f}")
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
