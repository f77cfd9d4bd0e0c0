"""The model against ngspice runs of the receiver's schematic."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import codes, design, devices, misses, model, netlist, spice
from . import wiring as wiring_view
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

# the extracted macro, which signoff extract writes
EXTRACTED_TARGET = "build/extracted/clock_receiver.spice"
EXTRACTED = ROOT / EXTRACTED_TARGET
EXTRACTED_FOLDER = ROOT / "build" / "accuracy_extracted"
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+clock_receiver\s", re.IGNORECASE | re.MULTILINE)
INVERTER = re.compile(r"^\s*\.subckt\s+inverter\s", re.IGNORECASE | re.MULTILINE)

# The extracted part's dark runs take the sweep's 10 ps step, so that the sweep's middle point is the
# same run. At tt on the extracted netlist of commit 9c663c6 the 10 ps step gave the frequency and the
# dark slope of a 2 ps run within 0.15 %.
EXTRACTED_DARK_STEP_PS = SWEEP_STEP_PS

# The extracted part's lit runs start from the settled vauto, so they count 32 periods from 20 ns of a
# 40 ns run. At tt this gave the 60 ns run's margins, lit slope and supply current within 2 %.
EXTRACTED_LIT_STOP_NS = 40
EXTRACTED_LIT_WINDOW_NS = 20
EXTRACTED_PULSES_COUNTED = 32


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


def dark_tag(name, code, vauto, step_ps, prefix=""):
    """The folder of a dark run."""
    return f"{prefix}dark_{name}_code{code}_vauto{vauto:.4f}_step{step_ps:g}p"


def lit_deck(corner, code, vauto, charge=model.CHARGE_C, stop_ns=LIT_STOP_NS, window_ns=LIT_WINDOW_NS,
             counted=PULSES_COUNTED):
    vdd = corner["vdd"]
    start = stop_ns - window_ns
    arrival = stop_ns - 5

    # in's rising crossing nearest the pulse, which comes before it where in lies above Vm at the pulse
    lead = arrival - model.PERIOD_S / 2 * 1e9
    return f"""* locked run, 10 fC at 2 GHz from a warm start, written by potlock.accuracy
{receiver(corner, code, charge)}
Xtrip trip trip vdd 0 inverter
.ic v(xdut.vauto)={vauto}
.control
tran 2p {stop_ns}n
meas tran first when v(xdut.reset)={vdd / 2} rise=1 from={start}n
meas tran last when v(xdut.reset)={vdd / 2} rise={counted} from={start}n
meas tran trip_v find v(trip) at=1n
meas tran arrival find v(in) at={arrival}n
meas tran cross when v(in)=v(trip) rise=1 from={lead:g}n
let slope = deriv(v(in))
meas tran lit_slope find slope at=cross
meas tran reset_fall when v(xdut.reset)={vdd / 2} fall=1 from={arrival}n
meas tran vauto_end find v(xdut.vauto) at={stop_ns}n
meas tran supply avg i(vdd) from={start}n to={stop_ns}n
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
    def __init__(self, view_path=design.VIEW, folder=FOLDER, workers=None, reuse=None):
        self.view = design.load(view_path)
        self.reuse = None if reuse is None else Path(reuse)
        self.reused = set()
        self.data = design.read(view_path)
        self.table = devices.load()
        self.corners = spice.corners()
        self.folder = Path(folder)
        self.workers = workers or len(os.sched_getaffinity(0))
        self.cache = {}
        self.results = {}
        self.cells = "".join(netlist.netlist(cell, self.view) for cell in netlist.CELLS)

    def receiver(self, name, wiring=None):
        return model.Receiver(self.view, self.table, name, self.cache, wiring)

    def prediction(self, name):
        entry = self.data.get("predicted", {}).get(name)
        if not entry:
            raise AccuracyError(f"the sizing view has no prediction for corner {name}")
        return entry

    def simulate(self, jobs, cells=None):
        """Run (name, deck text, measures) jobs, each in its own folder, on the schematic or the cells given."""
        cells = {"cells.spice": self.cells if cells is None else cells}

        def one(job):
            name, deck, wanted = job
            folder = self.folder / name
            output = None if self.reuse is None else spice.earlier(self.reuse / name, "run", deck, cells)
            if output is None:
                output = spice.run(folder, "run", deck, cells)
            else:
                folder = self.reuse / name
                self.reused.add(name)
            return name, spice.measures(output, wanted, f"{folder}/run.out")

        # a dark run that the tool part made already serves the sweep too
        fresh = list({job[0]: job for job in jobs if job[0] not in self.results}.values())
        with ThreadPoolExecutor(self.workers) as pool:
            self.results.update(pool.map(one, fresh))
        return {job[0]: self.results[job[0]] for job in jobs}

    def dark_job(self, name, code, vauto, step_ps=TOOL_STEP_PS, prefix=""):
        return dark_tag(name, code, vauto, step_ps, prefix), dark_deck(self.corners[name], code, vauto, step_ps), \
            ("first", "last", "trip_v", "cross", "dark_slope")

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

    def benches(self, folder, wiring_path=wiring_view.VIEW, codes_path=codes.CODES):
        """The model's least charge and jitter at the committed codes against the charge and jitter benches.

        The benches run on the extracted macro, so the model takes the extracted wiring.
        """
        committed = codes.load(codes_path)
        logs = {}
        for name in TOOL_CORNERS:
            for bench in ("charge", "jitter"):
                path = Path(folder) / bench / name / "command.log"
                try:
                    logs[bench, name] = path.read_text()
                except OSError as error:
                    raise AccuracyError(f"cannot read {path}: {error.strerror}") from None
        wiring = wiring_view.load(wiring_path)

        rows, notes = [], []
        for name in TOOL_CORNERS:
            code = committed[name]["code"]
            where = Path(folder) / "{}" / name / "command.log"
            low, high = charge_interval(logs["charge", name], str(where).format("charge"))
            jitter = spice.measures(logs["jitter", name], ["added_jitter_ps"],
                                    str(where).format("jitter"))["added_jitter_ps"]

            receiver = self.receiver(name, wiring)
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
            points[name] = sweep_points(entry["code"], entry["vauto"], 3)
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

    def extracted(self, netlist_path=EXTRACTED, wiring_path=wiring_view.VIEW, codes_path=codes.CODES):
        """The tool part's figures and the period sweep on the extracted macro.

        The runs take each corner's committed code and settled vauto, and the model the extracted wiring.
        """
        cells = extracted_cells(netlist_path, self.view)
        wiring = wiring_view.load(wiring_path)
        points = operating_points(codes_path, self.corners)

        # jobs
        sweeps = {name: sweep_points(point["code"], point["vauto"], 4) for name, point in points.items()}
        dark = {name: self.dark_job(name, point["code"], point["vauto"], EXTRACTED_DARK_STEP_PS, "extracted_")
                for name, point in points.items()}
        lit = {name: (f"extracted_lit_{name}",
                      lit_deck(self.corners[name], points[name]["code"], points[name]["vauto"],
                               stop_ns=EXTRACTED_LIT_STOP_NS, window_ns=EXTRACTED_LIT_WINDOW_NS,
                               counted=EXTRACTED_PULSES_COUNTED),
                      ("first", "last", "trip_v", "arrival", "cross", "lit_slope", "reset_fall", "vauto_end",
                       "supply"))
               for name in TOOL_CORNERS}
        period_jobs = [self.dark_job(name, code, vauto, EXTRACTED_DARK_STEP_PS, "extracted_")
                       for name in points for code, vauto in sweeps[name]]
        jobs = [*lit.values(), *(dark[name] for name in TOOL_CORNERS), *period_jobs]
        results = self.simulate(jobs, cells)

        # the tool part's figures
        rows, notes = [], []
        for name in TOOL_CORNERS:
            point = points[name]
            code, vauto = point["code"], point["vauto"]
            receiver = self.receiver(name, wiring)
            ring = results[dark[name][0]]
            run = results[lit[name][0]]
            state = receiver.lock(code)
            rows.append(("extracted", name, "frequency", receiver.dark_frequency(vauto, code),
                         (DARK_LAST_EDGE - DARK_FIRST_EDGE) / (ring["last"] - ring["first"])))
            rows.append(("extracted", name, "dark_slope",
                         float(model.FUNCTIONS["slope_rise"](receiver.i_pre(vauto), 0.0, receiver.c_in)),
                         ring["dark_slope"]))
            notes.append(f"{name}: code {code}, settled vauto {vauto:.4f} V from {point['run']}")
            if state is None:
                notes.append(f"{name}: the model finds no lock at code {code}")

            period = (run["last"] - run["first"]) / (EXTRACTED_PULSES_COUNTED - 1)
            if abs(period - model.PERIOD_S) < 0.01 * model.PERIOD_S:
                arrival = (EXTRACTED_LIT_STOP_NS - 5) * 1e-9
                figures = (("lit_slope", "slope_lit", run["lit_slope"]),
                           ("margin_in", "margin_in", run["trip_v"] - run["arrival"]),
                           ("margin_reset", "margin_reset", arrival + model.PERIOD_S - run["reset_fall"]))
                for item, key, measured in figures:
                    rows.append(("extracted", name, item, None if state is None else float(state[key]), measured))
                rows.append(("extracted", name, "supply_current",
                             None if state is None else receiver.supply_current(state), -run["supply"]))
                notes.append(f"{name}: lit run locked, vauto {run['vauto_end']:.4f} V at its end")
                if run["cross"] < arrival:
                    notes.append(f"{name}: in crosses Vm before the pulse in the lit run, so its lit slope is "
                                 "the ring's own")
            else:
                rows.append(("extracted", name, "lock", model.PERIOD_S, period))
                notes.append(f"{name}: the lit run is not locked (reset period {period * 1e12:.1f} ps)")
            rows.append(("extracted", name, "locked_vauto", None if state is None else state["vauto"], vauto))
            rows.append(("extracted", name, "trip_point", receiver.vm, run["trip_v"]))

        # the period sweep
        for name in points:
            receiver = self.receiver(name, wiring)
            for code, vauto in sweeps[name]:
                ring = results[self.dark_job(name, code, vauto, EXTRACTED_DARK_STEP_PS, "extracted_")[0]]
                rows.append(("period_extracted", name, f"code{code}_vauto{vauto:.4f}",
                             receiver.dark_frequency(vauto, code),
                             (DARK_LAST_EDGE - DARK_FIRST_EDGE) / (ring["last"] - ring["first"])))
        return rows, notes


def sweep_points(code, vauto, digits):
    """The code at three vautos around this one, and two units to either side at this vauto."""
    units = (code + 1) // 2
    trial_codes = {2 * max(1, units - SWEEP_UNITS) - 1, code, 2 * min(sum(design.WEIGHTS), units + SWEEP_UNITS) - 1}
    vautos = [round(vauto + step, digits) for step in (-SWEEP_VAUTO_V, 0.0, SWEEP_VAUTO_V)]
    return sorted({(code, value) for value in vautos} | {(trial, round(vauto, digits)) for trial in trial_codes})


def extracted_cells(path, view):
    """The flat extracted macro, with the schematic inverter for the decks' trip point where it has none."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise AccuracyError(f"cannot read the extracted netlist {path}: {error.strerror}; make {EXTRACTED_TARGET} "
                            "writes it with signoff extract") from None
    if not SUBCIRCUIT.search(text):
        raise AccuracyError(f"the extracted netlist {path} has no subcircuit clock_receiver")
    if INVERTER.search(text):
        return text
    return text + "\n" + netlist.netlist("inverter", view)


def operating_points(path, names):
    """Each corner's committed code and settled vauto, with the run that settled it."""
    committed, settled = codes.load(path), codes.settled(path)
    missing = [name for name in names if name not in committed]
    if missing:
        raise AccuracyError(f"the committed codes {path} have no corner {', '.join(missing)}")
    return {name: {"code": committed[name]["code"], "vauto": settled[name]["vauto"], "run": settled[name]["run"]}
            for name in names}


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
    lines = [f"{'check':16s} {'corner':8s} {'item':22s} {'model':>11s} {'ngspice':>11s} {'miss':>7s}"]
    for check, corner, item, predicted, measured in rows:
        mark = " listed" if (check, corner, item) in found and (check, corner, item) not in unlisted else ""
        mark = " UNLISTED" if (check, corner, item) in unlisted else mark
        if predicted is None:
            lines.append(f"{check:16s} {corner:8s} {item:22s} {'no lock':>11s} {measured:11.4g} {'':>7s}{mark}")
            continue
        lines.append(f"{check:16s} {corner:8s} {item:22s} {predicted:11.4g} {measured:11.4g} "
                     f"{miss(predicted, measured) * 100:+6.1f}%{mark}")
    lines += notes
    for entry in unlisted:
        lines.append(f"accuracy: miss {'/'.join(entry)} is not on the list of accepted misses")
    for entry in stale:
        lines.append(f"accuracy: listed miss {'/'.join(entry)} did not happen; take it off the list")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m potlock.accuracy", description="Compare the model with ngspice.")
    parser.add_argument("--part", choices=("tool", "sweep", "all", "benches", "extracted"), default="all",
                        help="benches reads the charge and jitter benches of a sign-off run from --results; "
                             "extracted runs the tool part and the sweep on the extracted macro")
    parser.add_argument("--results", default=str(RESULTS))
    parser.add_argument("--view", default=str(design.VIEW))
    parser.add_argument("--netlist", default=str(EXTRACTED), help="extracted macro (signoff extract makes it)")
    parser.add_argument("--wiring", default=str(wiring_view.VIEW))
    parser.add_argument("--codes", default=str(codes.CODES))
    parser.add_argument("--misses", default=str(misses.LIST))
    parser.add_argument("--folder", help=f"run folder, {FOLDER} or for the extracted part {EXTRACTED_FOLDER}")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--reuse", help="take a run from this folder of an earlier call where its deck and cells are "
                                        "the same")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or (EXTRACTED_FOLDER if arguments.part == "extracted" else FOLDER)
    try:
        accepted = misses.load(arguments.misses)
        runner = Runner(arguments.view, folder, arguments.workers, arguments.reuse)
        rows, notes = [], []
        if arguments.part in ("tool", "all"):
            rows, notes = runner.tool()
        if arguments.part in ("sweep", "all"):
            rows += runner.sweep()
        if arguments.part == "benches":
            rows, notes = runner.benches(arguments.results, arguments.wiring, arguments.codes)
        if arguments.part == "extracted":
            rows, notes = runner.extracted(arguments.netlist, arguments.wiring, arguments.codes)
        found, unlisted, stale = judge(rows, accepted)
    except (AccuracyError, spice.SpiceError, design.DesignError, devices.DeviceTableError, model.ModelError,
            misses.MissListError, codes.CodesError, wiring_view.WiringError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 1
    print(report(rows, notes, found, unlisted, stale))
    if runner.reuse is not None:
        print(f"accuracy: {len(runner.reused)} of {len(runner.results)} runs taken from {runner.reuse}, "
              "where their decks and cells are the same")
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main())
