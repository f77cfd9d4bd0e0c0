"""The model against ngspice runs of the receiver's schematic."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import codes, design, devices, misses, model, netlist, spice
from .benches import pulses

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "accuracy"
LIMIT = 0.20

# corners of the tool-accuracy test
TOOL_CORNERS = ("tt", "ss_1v14", "ff_1v26")

# dark runs, counted on reset's rising edges
DARK_STOP_NS = 30
DARK_FIRST_EDGE = 5
DARK_LAST_EDGE = 25

# lit runs, warm from the predicted vauto; the pulse arriving at the window's start is measured
LIT_STOP_NS = 60
LIT_WINDOW_NS = 40
PULSES_COUNTED = 40

# cold start, long enough for the peak of `in` before vauto has risen
COLD_STOP_NS = 10

# The tool part takes slopes at crossings and runs at a 2 ps step. The period-model sweep reads only
# edge times, where the free-running bench found 10 ps and 2 ps 0.15 % apart ("Benches"), so it
# takes the 10 ps step at a fifth of the cost.
TOOL_STEP_PS = 2
SWEEP_STEP_PS = 10

# period-model sweep around each corner's prediction
SWEEP_VAUTO_V = 0.05
SWEEP_UNITS = 2


# the sign-off run's bench folders, and the lines of the charge bench's log
RESULTS = ROOT / "build" / "signoff" / "clock_receiver" / "spec"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
UNLOCKED = re.compile(r"^charge: (\S+) fC not locked", re.MULTILINE)


class AccuracyError(RuntimeError):
    pass


def code_bits(code, vdd):
    return "\n".join(f"Vcode{bit} c{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6))


def receiver(corner, code, charge=None):
    """The supply, the code, the photodiode with its pulses where lit, the receiver and its load."""
    vdd = corner["vdd"]
    lines = [spice.header(corner), ".include cells.spice", f"Vdd vdd 0 {vdd}", code_bits(code, vdd)]
    if charge is not None:
        lines += ["Vshape shape 0 PWL(0 0 10p 1 20p 0 500p 0) r=0",
                  f"Gphoto 0 in shape 0 {charge / model.PULSE_HALF_S}"]
    lines += [f"Cphotodiode in 0 {model.PHOTODIODE_F}", "Xdut in out c0 c1 c2 c3 c4 c5 vdd 0 clock_receiver",
              f"Cload out 0 {model.OUT_LOAD_F}"]
    return "\n".join(lines)


def dark_deck(corner, code, vauto, step_ps=TOOL_STEP_PS):
    vdd = corner["vdd"]
    return f"""* dark ring, vauto held, written by potlock.accuracy
{receiver(corner, code)}
Vhold xdut.vauto 0 {vauto}
Xtrip trip trip vdd 0 inverter
.ic v(in)=0
.control
tran {step_ps:g}p {DARK_STOP_NS}n
meas tran first when v(xdut.reset)={vdd / 2} rise={DARK_FIRST_EDGE}
meas tran last when v(xdut.reset)={vdd / 2} rise={DARK_LAST_EDGE}
meas tran trip_v find v(trip) at=1n
meas tran cross when v(in)=v(trip) rise={DARK_LAST_EDGE}
let slope = deriv(v(in))
meas tran dark_slope find slope at=cross
.endc
.end
"""


def lit_deck(corner, code, vauto, charge=model.CHARGE_C):
    vdd = corner["vdd"]
    start = LIT_STOP_NS - LIT_WINDOW_NS
    arrival = LIT_STOP_NS - 5
    return f"""* locked run, 10 fC at 2 GHz from a warm start, written by potlock.accuracy
{receiver(corner, code, charge)}
Xtrip trip trip vdd 0 inverter
.ic v(xdut.vauto)={vauto}
.control
tran 2p {LIT_STOP_NS}n
meas tran first when v(xdut.reset)={vdd / 2} rise=1 from={start}n
meas tran last when v(xdut.reset)={vdd / 2} rise={PULSES_COUNTED} from={start}n
meas tran trip_v find v(trip) at=1n
meas tran arrival find v(in) at={arrival}n
meas tran cross when v(in)=v(trip) rise=1 from={arrival}n
let slope = deriv(v(in))
meas tran lit_slope find slope at=cross
meas tran reset_fall when v(xdut.reset)={vdd / 2} fall=1 from={arrival}n
meas tran vauto_end find v(xdut.vauto) at={LIT_STOP_NS}n
meas tran supply avg i(vdd) from={start}n to={LIT_STOP_NS}n
.endc
.end
"""


def cold_deck(corner, code, charge=model.CHARGE_C):
    return f"""* cold start, 10 fC at 2 GHz, written by potlock.accuracy
{receiver(corner, code, charge)}
.ic v(xdut.vauto)=0
.control
tran 2p {COLD_STOP_NS}n
meas tran in_peak max v(in)
.endc
.end
"""


def miss(predicted, measured):
    """Relative miss of the model, signed: model over ngspice less one."""
    if measured == 0:
        raise AccuracyError("ngspice figure is zero, so no miss can be formed")
    return predicted / measured - 1


def judge(rows, accepted, limit=LIMIT):
    """Rows are (check, corner, item, model, ngspice); the misses past the limit and the verdict.

    A row whose model figure is None, where the model finds no lock, is a miss of any size.
    """
    found = {(check, corner, item) for check, corner, item, predicted, measured in rows
             if predicted is None or abs(miss(predicted, measured)) > limit}
    checks = {row[0] for row in rows}
    unlisted, stale = misses.judge(found, {entry for entry in accepted if entry[0] in checks})
    return found, unlisted, stale


class Runner:
    def __init__(self, view_path=design.VIEW, folder=FOLDER, workers=None):
        self.view = design.load(view_path)
        self.data = design.read(view_path)
        self.table = devices.load()
        self.corners = spice.corners()
        self.folder = Path(folder)
        self.workers = workers or os.cpu_count() or 1
        self.cache = {}
        self.results = {}
        self.cells = "".join(netlist.netlist(cell, self.view) for cell in netlist.CELLS)

    def receiver(self, name):
        return model.Receiver(self.view, self.table, name, self.cache)

    def prediction(self, name):
        entry = self.data.get("predicted", {}).get(name)
        if not entry:
            raise AccuracyError(f"the sizing view has no prediction for corner {name}")
        return entry

    def simulate(self, jobs):
        """Run (name, deck text, measures) jobs, each in its own folder."""
        cells = {"cells.spice": self.cells}

        def one(job):
            name, deck, wanted = job
            folder = self.folder / name
            output = spice.run(folder, "run", deck, cells)
            return name, spice.measures(output, wanted, f"{folder}/run.out")

        # a dark run that the tool part made already serves the sweep too
        fresh = [job for job in jobs if job[0] not in self.results]
        with ThreadPoolExecutor(self.workers) as pool:
            self.results.update(pool.map(one, fresh))
        return {job[0]: self.results[job[0]] for job in jobs}

    def dark_job(self, name, code, vauto, step_ps=TOOL_STEP_PS):
        tag = f"dark_{name}_code{code}_vauto{vauto:.3f}_step{step_ps:g}p"
        return tag, dark_deck(self.corners[name], code, vauto, step_ps), ("first", "last", "trip_v", "cross",
                                                                         "dark_slope")

    def tool(self):
        """Dark frequency, dark and lit slopes and both margins at the tool-accuracy corners."""
        jobs = []
        for name in TOOL_CORNERS:
            entry = self.prediction(name)
            jobs.append(self.dark_job(name, entry["code"], entry["vauto"]))
            jobs.append((f"lit_{name}", lit_deck(self.corners[name], entry["code"], entry["vauto"]),
                         ("first", "last", "trip_v", "arrival", "cross", "lit_slope", "reset_fall", "vauto_end",
                          "supply")))
            jobs.append((f"cold_{name}", cold_deck(self.corners[name], entry["code"]), ("in_peak",)))
        results = self.simulate(jobs)

        rows, notes = [], []
        for name in TOOL_CORNERS:
            entry = self.prediction(name)
            receiver = self.receiver(name)
            dark = results[self.dark_job(name, entry["code"], entry["vauto"])[0]]
            lit = results[f"lit_{name}"]
            frequency = (DARK_LAST_EDGE - DARK_FIRST_EDGE) / (dark["last"] - dark["first"])
            i_pre = receiver.i_pre(entry["vauto"])
            rows.append(("accuracy", name, "frequency", receiver.dark_frequency(entry["vauto"], entry["code"]),
                         frequency))
            rows.append(("accuracy", name, "dark_slope",
                         float(model.FUNCTIONS["slope_rise"](i_pre, 0.0, receiver.c_in)), dark["dark_slope"]))
            rows.append(("accuracy", name, "in_peak", receiver.startup_peak(),
                         results[f"cold_{name}"]["in_peak"]))

            period = (lit["last"] - lit["first"]) / (PULSES_COUNTED - 1)
            locked = abs(period - model.PERIOD_S) < 0.01 * model.PERIOD_S
            state = receiver.lock(entry["code"])
            if state is None:
                raise AccuracyError(f"{name}: the model finds no lock at code {entry['code']}")
            if not locked:
                notes.append(f"{name}: the lit run is not locked (reset period {period * 1e12:.1f} ps)")
                rows.append(("accuracy", name, "lock", model.PERIOD_S, period))
                continue
            arrival = (LIT_STOP_NS - 5) * 1e-9
            rows.append(("accuracy", name, "lit_slope", float(state["slope_lit"]), lit["lit_slope"]))
            rows.append(("accuracy", name, "margin_in", state["margin_in"], lit["trip_v"] - lit["arrival"]))
            rows.append(("accuracy", name, "margin_reset", state["margin_reset"],
                         arrival + model.PERIOD_S - lit["reset_fall"]))
            rows.append(("accuracy", name, "supply_current", receiver.supply_current(state), -lit["supply"]))
            rows.append(("accuracy", name, "locked_vauto", state["vauto"], lit["vauto_end"]))
            rows.append(("accuracy", name, "trip_point", receiver.vm, lit["trip_v"]))
            notes.append(f"{name}: lit run locked")
        return rows, notes

    def benches(self, folder):
        """The model's least charge and jitter at the committed codes against the charge and jitter benches."""
        committed = codes.load()
        logs = {}
        for name in TOOL_CORNERS:
            for bench in ("charge", "jitter"):
                path = Path(folder) / bench / name / "command.log"
                try:
                    logs[bench, name] = path.read_text()
                except OSError as error:
                    raise AccuracyError(f"cannot read {path}: {error.strerror}") from None

        rows, notes = [], []
        for name in TOOL_CORNERS:
            code = committed[name]["code"]
            where = Path(folder) / "{}" / name / "command.log"
            low, high = charge_interval(logs["charge", name], str(where).format("charge"))
            jitter = spice.measures(logs["jitter", name], ["added_jitter_ps"],
                                    str(where).format("jitter"))["added_jitter_ps"]

            receiver = self.receiver(name)
            least = receiver.least_charge(code)
            predicted = None if least is None else least * 1e15
            rows.append(("benches", name, "least_charge", predicted, nearest(predicted, low, high)))
            notes.append(f"{name}: code {code}, the bench's least charge lies above {low:g} fC and at most "
                         f"{high:g} fC")
            state = receiver.lock(code)
            rows.append(("benches", name, "jitter", None if state is None else receiver.jitter(state) * 1e12,
                         jitter))
        return rows, notes

    def sweep(self, names=None):
        """The dark period model over vauto and code around every corner's prediction."""
        names = list(names or self.corners)
        points = {}
        for name in names:
            entry = self.prediction(name)
            units = (entry["code"] + 1) // 2
            trial_codes = sorted({2 * max(1, units - SWEEP_UNITS) - 1, entry["code"],
                            2 * min(sum(design.WEIGHTS), units + SWEEP_UNITS) - 1})
            vautos = [round(entry["vauto"] + step, 3) for step in (-SWEEP_VAUTO_V, 0.0, SWEEP_VAUTO_V)]
            points[name] = sorted({(entry["code"], vauto) for vauto in vautos}
                                  | {(code, round(entry["vauto"], 3)) for code in trial_codes})
        jobs = [self.dark_job(name, code, vauto, SWEEP_STEP_PS) for name in names for code, vauto in points[name]]
        results = self.simulate(jobs)

        rows = []
        for name in names:
            receiver = self.receiver(name)
            for code, vauto in points[name]:
                dark = results[self.dark_job(name, code, vauto, SWEEP_STEP_PS)[0]]
                frequency = (DARK_LAST_EDGE - DARK_FIRST_EDGE) / (dark["last"] - dark["first"])
                rows.append(("period_model", name, f"code{code}_vauto{vauto:.3f}",
                             receiver.dark_frequency(vauto, code), frequency))
        return rows


def charge_interval(text, where):
    """Where the least charge lies by the charge bench's log: above the first step that failed, up to the figure."""
    figures = dict(FIGURE.findall(text))
    failed = [float(value) for value in UNLOCKED.findall(text)]
    if "min_lock_charge_fc" not in figures:
        if not failed or failed[0] != pulses.LADDER_FC[0]:
            raise AccuracyError(f"{where} has neither a least charge nor a failed 10 fC step")
        return pulses.LADDER_FC[0], math.inf
    least = spice.number(figures["min_lock_charge_fc"], f"{where}: min_lock_charge_fc")
    if least not in pulses.LADDER_FC:
        raise AccuracyError(f"{where}: the least charge {least:g} fC is not a step of the ladder")
    below = [charge for charge in failed if charge < least]
    return (below[0] if below else 0.0), least


def nearest(predicted, low, high):
    """The end of the interval nearer the prediction, or the prediction itself inside it."""
    if predicted is None:
        return high
    if low < predicted <= high:
        return predicted
    return high if predicted > high else low


def report(rows, notes, found, unlisted, stale):
    lines = [f"{'check':13s} {'corner':8s} {'item':22s} {'model':>11s} {'ngspice':>11s} {'miss':>7s}"]
    for check, corner, item, predicted, measured in rows:
        mark = " listed" if (check, corner, item) in found and (check, corner, item) not in unlisted else ""
        mark = " UNLISTED" if (check, corner, item) in unlisted else mark
        if predicted is None:
            lines.append(f"{check:13s} {corner:8s} {item:22s} {'no lock':>11s} {measured:11.4g} {'':>7s}{mark}")
            continue
        lines.append(f"{check:13s} {corner:8s} {item:22s} {predicted:11.4g} {measured:11.4g} "
                     f"{miss(predicted, measured) * 100:+6.1f}%{mark}")
    lines += notes
    for entry in unlisted:
        lines.append(f"accuracy: miss {'/'.join(entry)} is not on the list of accepted misses")
    for entry in stale:
        lines.append(f"accuracy: listed miss {'/'.join(entry)} did not happen; take it off the list")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m potlock.accuracy", description="Compare the model with ngspice.")
    parser.add_argument("--part", choices=("tool", "sweep", "all", "benches"), default="all",
                        help="benches reads the charge and jitter benches of a sign-off run from --results")
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--view", default=str(design.VIEW))
    parser.add_argument("--misses", default=str(misses.LIST))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args(argv)
    try:
        accepted = misses.load(arguments.misses)
        runner = Runner(arguments.view, arguments.folder, arguments.workers)
        rows, notes = [], []
        if arguments.part in ("tool", "all"):
            rows, notes = runner.tool()
        if arguments.part in ("sweep", "all"):
            rows += runner.sweep()
        if arguments.part == "benches":
            rows, notes = runner.benches(arguments.results)
        found, unlisted, stale = judge(rows, accepted)
    except (AccuracyError, spice.SpiceError, design.DesignError, devices.DeviceTableError, model.ModelError,
            misses.MissListError, codes.CodesError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 1
    print(report(rows, notes, found, unlisted, stale))
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main())
