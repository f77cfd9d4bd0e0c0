"""Node capacitances of the receiver with their wiring."""

from .stimulus import OUT_LOAD_F, PHOTODIODE_F


class Capacitance:
    """Capacitance of every timing node and of `vauto`, and the reset device's conductance."""

    def _capacitance(self):
        table = self.devices

        def gate(cell, name):
            device = self.device(cell, name)
            return table.gate(device.kind, device.w, device.l)

        def junction(cell, name):
            device = self.device(cell, name)
            return table.capacitance(device.kind, device.w, device.l, "cdb")

        def overlap(cell, name):
            device = self.device(cell, name)
            return table.capacitance(device.kind, device.w, device.l, "cgd")

        inverter_gate = gate("inverter", "n") + gate("inverter", "p")
        inverter_drain = junction("inverter", "n") + junction("inverter", "p")
        # the output of INV1 swings against its input, so its overlap counts twice
        miller = 2 * (overlap("inverter", "n") + overlap("inverter", "p"))

        wire = self.wiring
        self.c_in = (PHOTODIODE_F + wire["in"] + inverter_gate + miller
                     + junction("precharge", "source") + junction("front_end", "reset"))
        self.c_n1 = inverter_drain + inverter_gate + miller + wire["n1"]
        self.c_reset = (inverter_drain + inverter_gate + gate("precharge", "switch") + gate("front_end", "reset")
                        + wire["reset"])
        self.c_out_b = (inverter_drain + inverter_gate + gate("charge_pump", "pswitch") + gate("charge_pump", "nswitch")
                        + wire["out_b"])
        self.c_out = inverter_drain + OUT_LOAD_F
        units = sum(self.weights)
        self.c_tail = junction("front_end", "reset") + units * junction("dac_unit", "switch") + wire["tail"]
        # the reset device's conductance while its gate is still rising, a third of the way above threshold
        reset = self.device("front_end", "reset")
        threshold = float(table.data("n", reset.l)["vth"])
        drive = threshold + (self.vdd - threshold) / 3
        self.g_reset = float(self.current("front_end", "reset", drive, 0.05)
                             - self.current("front_end", "reset", drive, 0.0)) / 0.05
        self.c_vauto = (gate("vauto_cap", "cap") + gate("precharge", "source")
                        + junction("charge_pump", "psource") + junction("charge_pump", "nsource") + wire["vauto"])
        self.c_vauto_fixed = (junction("charge_pump", "psource") + junction("charge_pump", "nsource")
                              + wire["vauto"])
