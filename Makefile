PYTHON ?= python3
VIEW := design/clock_receiver.json

# cells with a netlist, and those drawn so far
LEAVES := inverter precharge front_end dac_unit dac_dummy reset_stack bias charge_pump vauto_cap
DRAWN := inverter precharge front_end dac_unit dac_dummy reset_stack bias charge_pump vauto_cap clock_receiver

NETLISTER := potlock/netlist.py potlock/design.py
TILER := $(wildcard potlock/layout/*.py) potlock/design.py

SPICE := $(LEAVES:%=build/spice/%.spice) build/spice/clock_receiver.spice
GDS := $(DRAWN:%=build/gds/%.gds)

.PHONY: all build spice gds signoff test setup clean

all: build signoff

# the Python packages that the tool imports
setup: build/setup.stamp

build/setup.stamp: pyproject.toml
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .
	touch $@

# setup comes first; gds alone does not ask for it, so a fault's rebuild never reinstalls
build: setup
	$(MAKE) spice gds

spice: $(SPICE)

gds: $(GDS)

build/spice/%.spice: $(VIEW) $(NETLISTER)
	$(PYTHON) -m potlock.netlist $@ $*

build/spice/top.spice: $(VIEW) $(NETLISTER)
	$(PYTHON) -m potlock.netlist $@ clock_receiver

build/spice/clock_receiver.spice: build/spice/top.spice $(LEAVES:%=build/spice/%.spice)
	cat $^ > $@

build/gds/%.gds: $(VIEW) $(TILER)
	@mkdir -p $(@D)
	$(PYTHON) -m potlock.layout $* $@

# the photodiode's responsivity for the optical report, the one that the reference thesis assumes
# (chapter 4, "Optical Clock Receiver Circuit Design")
RESPONSIVITY ?= 0.5
SPEC := build/signoff/clock_receiver/spec

# the lock bench's peak of in, which signoff records only as printed, held to 1.5 V by our own check,
# the code that each corner's bench printed held to the committed one, the quiet twin's own jitter held
# to 0.2 ps (design review R4), the delay samples' offset and sigma with the nominal held to its record
# (design review U2), the first delay sample against a 2 ps step and a longer settle, the model's delay
# sigma against the samples and the mismatch study, the model against the charge and jitter benches, and
# the least charge as optical power. The delay check and the model's sigma share the two cores.
signoff: build
	signoff run signoff/clock_receiver.toml
	$(PYTHON) -m potlock.benches.held in_peak $(SPEC)/lock
	$(PYTHON) -m potlock.benches.held code $(SPEC)/lock
	$(PYTHON) -m potlock.benches.held code $(SPEC)/charge
	$(PYTHON) -m potlock.benches.held code $(SPEC)/jitter
	$(PYTHON) -m potlock.benches.held jitter_floor $(SPEC)/jitter
	$(PYTHON) -m potlock.benches.spread $(SPEC)/delay
	$(MAKE) -j2 --output-sync=target delay-check model-spread
	$(PYTHON) -m potlock.accuracy --part benches --results $(SPEC) --folder build/accuracy_benches
	$(PYTHON) -m potlock optical --responsivity $(RESPONSIVITY) --folder $(SPEC)/charge

# the first delay sample of the last sign-off run against a 2 ps step and every settle four times longer
.PHONY: delay-check
delay-check:
	$(PYTHON) -m potlock.benches.delay_check $(SPEC)/delay/tt_sample_1

# the model's delay sigma against the last sign-off run's samples and the mismatch study
.PHONY: model-spread
model-spread:
	$(PYTHON) -m potlock spread --results $(SPEC)/delay

# The unit tests run alone, since their own time is the machine's yardstick ("Run time"), and then the
# checks two at a time, the longest first, each target's output kept together.
test: build
	$(MAKE) unit
	$(MAKE) -j2 --output-sync=target jitter-hand-check accuracy pump-check guard-ring-check antenna \
		accuracy-extracted band-check wiring-check settling-check

.PHONY: unit
unit: setup
	$(PYTHON) -m unittest discover -s tests -t .

# the equation model against ngspice runs of the schematic
.PHONY: accuracy
accuracy: setup
	$(PYTHON) -m potlock.accuracy --view $(VIEW) --folder build/accuracy

# the model on the extracted wiring against ngspice runs of the extracted macro, at the committed codes
# and the settled vauto
.PHONY: accuracy-extracted
accuracy-extracted: build build/extracted/clock_receiver.spice
	$(PYTHON) -m potlock.accuracy --part extracted --view $(VIEW) --netlist build/extracted/clock_receiver.spice \
		--folder build/accuracy_extracted

# the charge pump's ratio, ramp and duty against ngspice at every corner
.PHONY: pump-check
pump-check: build/spice/bias.spice build/spice/charge_pump.spice build/spice/vauto_cap.spice build/spice/precharge.spice
	$(PYTHON) -m potlock.pumpcheck --view $(VIEW) --folder build/pumpcheck

clean:
	rm -rf build

# the kit's antenna rules, which signoff does not run
.PHONY: antenna
antenna: build/gds/clock_receiver.gds
	$(PYTHON) -m potlock.checks.antenna $< clock_receiver --folder build/antenna

# the p+ guard ring on vss around every device terminal on in
.PHONY: guard-ring-check
guard-ring-check: build/gds/clock_receiver.gds
	$(PYTHON) -m potlock.checks.guard_ring $< --cell clock_receiver

# the extracted macro, which band-check and jitter-hand-check both read
build/extracted/clock_receiver.spice: $(GDS) $(SPICE)
	signoff extract signoff/clock_receiver.toml clock_receiver

# the dark ring at every corner's committed code and settled vauto on the extracted macro, held to the
# 1.6 GHz to 2.0 GHz band; make accuracy-extracted has run the same rings, and their runs are taken
.PHONY: band-check
band-check: build build/extracted/clock_receiver.spice accuracy-extracted
	$(PYTHON) -m potlock.benches.free_running --every-corner --netlist build/extracted/clock_receiver.spice \
		--folder build/band --reuse build/accuracy_extracted
	$(PYTHON) -m potlock.benches.held band build/band

# the committed wiring view against a fresh extraction, more than 10 % or 1 fF off on any timing net failing
.PHONY: wiring-check
wiring-check: build build/extracted/clock_receiver.spice
	$(PYTHON) -m potlock.wiring --check

# the model's settling from a cold start against the long cold-start runs at tt and ss 1.14 V
.PHONY: settling-check
settling-check: setup
	$(PYTHON) -m potlock.startup

# the jitter bench with one source of known size on in, against v_n over the slope at tt
.PHONY: jitter-hand-check
jitter-hand-check: build build/extracted/clock_receiver.spice
	$(PYTHON) -m potlock.benches.jitter --hand-check --corner tt --netlist build/extracted/clock_receiver.spice
