"""The free-running bench: no light, vauto held at the committed code's value, in started at 0 V."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import codes, model, spice
from .held import LIMITS

BAND_GHZ = LIMITS["band"][1:3]

# edges counted on reset; the first ones are left out while the ring starts from in = 0 V
FIRST_EDGE = 5
LAST_EDGE = 25
STOP_NS = 30


class BenchError(RuntimeError):
    pass


def deck(vdd, code, vauto, header, netlist):
    bits = "\n".join(f"Vcode{bit} c{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6))
    return f"""* free-running ring, no light, vauto held, written by potlock.benches.free_running
.include {header}
.include {netlist}
.options num_threads=1
Vdd vdd 0 {vdd}
{bits}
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


def setting(corner, environment):
    """The code and vauto of the corner; a trial code from signoff sim --at code=K keeps the committed vauto."""
    entry = codes.load().get(corner)
    if entry is None:
        raise BenchError(f"design/codes.json has no corner {corner}")
    code, vauto = entry["code"], entry["vauto"]
    if environment.get("SIGNOFF_CODE"):
        # signoff passes --at code=16 as 16.0
        trial = float(environment["SIGNOFF_CODE"])
        if trial != int(trial):
            raise BenchError(f"trial code {environment['SIGNOFF_CODE']} is not a whole number")
        code = int(trial)
    if environment.get("SIGNOFF_VAUTO"):
        vauto = float(environment["SIGNOFF_VAUTO"])
    if not 1 <= code <= 63:
        raise BenchError(f"code {code} is not a DAC code from 1 to 63")
    return code, vauto


def run(corner, vdd, header, netlist, folder, environment):
    code, vauto = setting(corner, environment)
    output = spice.run(folder, "free_running", deck(vdd, code, vauto, header, netlist))
    return frequency(output)


def every_corner(netlist, folder, jobs):
    """Run each corner outside signoff, two at a time, and write its figure where held.py reads it."""

    def one(name):
        corner = spice.corners()[name]
        base = Path(folder) / name
        base.mkdir(parents=True, exist_ok=True)
        header = base / "header.spice"
        header.write_text(spice.header(corner) + "\n")
        value = run(name, corner["vdd"], header.resolve(), Path(netlist).resolve(), base / "run", {})
        (base / "command.log").write_text(f"frequency_ghz = {value:.4f}\n")
        return name, value

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, spice.corners()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m potlock.benches.free_running",
                                     description="Dark ring frequency at the committed code.")
    parser.add_argument("--corner", help="run outside signoff at this corner of the specification")
    parser.add_argument("--every-corner", action="store_true", help="run outside signoff at every corner")
    parser.add_argument("--code", type=int, help="trial code in place of the committed one")
    parser.add_argument("--vauto", type=float, help="held vauto in place of the committed one")
    parser.add_argument("--netlist", default="build/spice/clock_receiver.spice")
    parser.add_argument("--folder", help="run folder outside signoff")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once with --every-corner, one thread each")
    arguments = parser.parse_args(argv)
    try:
        if arguments.every_corner:
            for name, value in every_corner(arguments.netlist, arguments.folder or "build/band",
                                            arguments.jobs).items():
                print(f"{name:9s} frequency_ghz = {value:.4f}")
            return 0
        if arguments.corner:
            environment = {"SIGNOFF_CODE": arguments.code or "", "SIGNOFF_VAUTO": arguments.vauto or ""}
            corner = spice.corners()[arguments.corner]
            folder = Path(arguments.folder or f"build/benches/free_running/{arguments.corner}")
            header = folder.parent / f"{arguments.corner}_header.spice"
            header.parent.mkdir(parents=True, exist_ok=True)
            header.write_text(spice.header(corner) + "\n")
            value = run(arguments.corner, corner["vdd"], header.resolve(), Path(arguments.netlist).resolve(),
                        folder, environment)
        else:
            environment = os.environ
            corner = environment["SIGNOFF_CORNER"]
            value = run(corner, float(environment["SIGNOFF_VDD"]), environment["SIGNOFF_HEADER"],
                        environment["SIGNOFF_NETLIST"], Path(environment["SIGNOFF_DIR"]) / "run", environment)
    except KeyError as error:
        print(f"potlock.benches.free_running: {error.args[0]} is not set or not a corner", file=sys.stderr)
        return 2
    except (BenchError, spice.SpiceError, codes.CodesError, ValueError) as error:
        print(f"potlock.benches.free_running: {error}", file=sys.stderr)
        return 2
    print(f"frequency_ghz = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
