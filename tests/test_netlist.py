import json
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from potlock import design, netlist

ROOT = Path(__file__).resolve().parent.parent
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}


def cards(text):
    """Instance lines of the one subcircuit in text, split into words."""
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0][0] == ".subckt" and lines[-1][0] == ".ends", text
    return lines[0][2:], lines[1:-1]


def instances(cell, view=None):
    return cards(netlist.netlist(cell, view or design.load()))


def receiver_instances():
    """Instance lines of clock_receiver with front_end opened, on the macro's net names."""
    _, lines = instances("clock_receiver")
    front = next(words for words in lines if words[-1] == "front_end")
    names = dict(zip(netlist.PORTS["front_end"], front[1:-1]))
    _, inner = instances("front_end")
    opened = [[words[0]] + [names.get(net, f"front_end.{net}") for net in words[1:-1]] + [words[-1]]
              for words in inner]
    return [words for words in lines if words is not front] + opened


class Cells(unittest.TestCase):
    def test_every_cell_has_its_ports(self):
        for cell in netlist.CELLS:
            ports, _ = instances(cell)
            self.assertEqual(ports, netlist.PORTS[cell], cell)

    def test_top_ports_follow_the_plan(self):
        self.assertEqual(netlist.PORTS["clock_receiver"],
                         ["in", "out", "code0", "code1", "code2", "code3", "code4", "code5", "vdd", "vss"])

    def test_only_lv_devices_and_our_cells(self):
        for cell in netlist.CELLS:
            _, lines = instances(cell)
            for words in lines:
                self.assertEqual(words[0][0], "X", f"{cell}: {words[0]} is not a subcircuit instance")
                model = next(word for word in reversed(words) if "=" not in word)
                self.assertTrue(model in MODELS or model in netlist.CELLS, f"{cell}: {model}")

    def test_mos_sizes_come_from_the_view(self):
        data = json.loads(design.VIEW.read_text())
        data["cells"]["precharge"]["source"].update(w=2.5, l=0.26)
        data["cells"]["precharge"]["switch"]["w"] = 2.5
        lines = netlist.netlist("precharge", design.Design(data)).splitlines()
        source = next(line.split() for line in lines if line.startswith("Xsource"))
        self.assertIn("w=2.5u", source)
        self.assertIn("l=0.26u", source)

    def test_top_labels_inner_nets(self):
        _, lines = instances("clock_receiver")
        nets = {word for words in lines for word in words[1:] if "=" not in word}
        for net in ("n1", "reset", "out_b", "vauto"):
            self.assertIn(net, nets)


class Loop(unittest.TestCase):
    """The pump is switched by out_b: a pump switched by out reverses the loop's sense."""

    def test_pump_switches_on_out_b(self):
        _, lines = instances("charge_pump")
        gates = {words[0]: words[2] for words in lines}
        self.assertEqual(gates["Xpswitch"], "out_b")
        self.assertEqual(gates["Xnswitch"], "out_b")
        self.assertEqual(gates["Xpsource"], "pbias")
        self.assertEqual(gates["Xnsource"], "nbias")

    def test_out_b_is_the_third_inverter(self):
        lines = receiver_instances()
        inverters = {words[1]: words[2] for words in lines if words[-1] == "inverter"}
        self.assertEqual(inverters, {"in": "n1", "n1": "reset", "reset": "out_b", "out_b": "out"})
        pump = next(words for words in lines if words[-1] == "charge_pump")
        self.assertEqual(pump[1:1 + len(netlist.PORTS["charge_pump"])][0], "out_b")

    def test_vauto_drives_the_precharge_and_nbias_the_dac(self):
        lines = receiver_instances()
        for cell, port, net in (("precharge", "vauto", "vauto"), ("charge_pump", "vauto", "vauto"),
                                ("vauto_cap", "vauto", "vauto"), ("reset_stack", "nbias", "nbias"),
                                ("bias", "nbias", "nbias")):
            words = next(words for words in lines if words[-1] == cell)
            ports = dict(zip(netlist.PORTS[cell], words[1:]))
            self.assertEqual(ports[port], net, cell)
        _, lines = instances("dac_unit")
        gates = {words[0]: words[2] for words in lines}
        self.assertEqual(gates["Xsource"], "bias")


class Dac(unittest.TestCase):
    def test_units_and_dummies(self):
        _, lines = instances("reset_stack")
        units = [words for words in lines if words[-1] == "dac_unit"]
        dummies = [words for words in lines if words[-1] == "dac_dummy"]
        per_code = {f"code{bit}": 0 for bit in range(6)}
        for words in units:
            per_code[words[2]] += 1
        self.assertEqual(per_code, {"code0": 1, "code1": 1, "code2": 2, "code3": 4, "code4": 8, "code5": 16})
        self.assertEqual(len(dummies), 8)

    def test_dummies_round_up_a_short_row(self):
        data = json.loads(design.VIEW.read_text())
        data["cells"]["reset_stack"]["units_per_row"] = 5
        _, lines = instances("reset_stack", design.Design(data))
        self.assertEqual(sum(words[-1] == "dac_dummy" for words in lines), 2 * 7)


class CommandLine(unittest.TestCase):
    def run_netlister(self, *arguments):
        return subprocess.run([sys.executable, "-m", "potlock.netlist", *arguments], cwd=ROOT,
                              capture_output=True, text=True)

    def test_writes_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "two.spice"
            result = self.run_netlister(str(output), "inverter", "dac_unit")
            self.assertEqual(result.returncode, 0, result.stderr)
            text = output.read_text()
        self.assertIn(".subckt inverter", text)
        self.assertIn(".subckt dac_unit", text)

    def test_garbled_view_fails_clearly(self):
        with tempfile.TemporaryDirectory() as folder:
            view = Path(folder) / "view.json"
            view.write_text('{"kit": "ihp-sg13g2", "vdd": 1.2, "cells": ')
            result = self.run_netlister(str(Path(folder) / "out.spice"), "inverter", "--view", str(view))
        self.assertEqual(result.returncode, 1)
        self.assertIn("is not JSON", result.stderr)

    def test_view_flag_without_path_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_netlister(str(Path(folder) / "out.spice"), "reset_stack", "--view")
        self.assertEqual(result.returncode, 2)
        self.assertNotIn("Traceback", result.stderr)

    def test_no_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "out.spice"
            result = self.run_netlister("--view", str(design.VIEW), str(output))
            self.assertEqual(result.returncode, 2)
            self.assertFalse(output.exists())

    def test_unknown_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_netlister(str(Path(folder) / "out.spice"), "nocell")
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
