# Potlock

Potlock sizes, lays out and signs off an injection-locked integrating clock receiver on IHP SG13G2, built from sg13_lv_nmos and sg13_lv_pmos devices at 1.2 V. A photodiode's charge pulses land on the node `in`. A three-stage ring (INV1, INV2 and a current-starved third stage made of the precharge PMOS and the reset stack) is injection-locked to the pulse train, and a duty-cycle charge pump on `vauto` tunes both branches of the third stage. The design and its plan are described in "Potlock architecture", and the faults found in that plan are tracked in `doc/design_review.rst`.

The tool is the Python package `potlock`. Today it holds a first sizing view written from the plan's first numbers (`design/clock_receiver.json`), the netlister, which writes one SPICE subcircuit per cell, and the tiler, which draws the cells' layout with our own device geometry in klayout.db. The equation model and the sizing that will rewrite the view come next.

## Cells

| cell | netlist | layout | contents |
|---|---|---|---|
| inverter | yes | yes | one inverter, used for INV1 to INV4 |
| precharge | yes | yes | PMOS switch on `reset` over the PMOS source on `vauto` |
| dac_unit | yes | yes | NMOS switch on a code bit over one unit source on `vauto` |
| dac_dummy | yes | yes | the unit's geometry with every terminal on `vss` |
| reset_stack | yes | yes | reset NMOS over the DAC, weights 1, 1, 2, 4, 8 and 16, tiled from dac_unit with a dummy at each row end |
| bias | yes | not yet | reference and mirrors for the pump |
| charge_pump | yes | not yet | pump sources and switches, switched by `out_b` |
| vauto_cap | yes | not yet | NMOS gate capacitor on `vauto` |
| guard_ring | no | not yet | p+ ring on `vss` around `in` |
| clock_receiver | yes | not yet | the macro |

## Running it

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, KLayout, Magic and Netgen, and the sign-off command `signoff`. Two commands do the rest on a fresh machine, each installing the Python packages first.

| command | what it does |
|---|---|
| `make` | builds every netlist into `build/spice/` and every GDS into `build/gds/`, then runs `signoff run signoff/clock_receiver.toml` |
| `make test` | builds the same views and runs the unit tests |

`bash .ci/run` is the CI job. It installs what is missing, runs both commands from a clean build, prints `signoff/pending` and fails when sign-off says FAIL or ERROR.

## Sign-off

The project needs the tool `signoff`, and `signoff run` is its sign-off. It runs the kit's DRC, Magic extraction with Netgen LVS, parasitic extraction, the specification's benches at every corner and the planted faults. Only its last line, SIGNOFF PASS, means signed off. SIGNOFF OPEN means that everything that failed is a row of `signoff/pending`, which lists every specification row, cell, fault and view not built or not met yet, each with its reason. The specification is `signoff/clock_receiver.limits.toml`, copied unchanged from the project's lock.

## Python packages

| package | use |
|---|---|
| klayout (klayout.db) | layer table, drawing and merging of the GDS |
| numpy | not used yet; the equation model will evaluate with it |
| scipy | not used yet; the sizing will solve with it |
| sympy | not used yet; the equation model will hold its equations in it |
| gdstk | not used; klayout.db does all GDS work, so it is not installed |

Only klayout is installed today (`pip install -e .`, which `make` runs once). The tests use the standard library's unittest.

## Layout of the repository

| folder | contents |
|---|---|
| potlock/ | the tool: sizing view reader, netlister, tiler (`potlock/layout/`), netlist comparison |
| design/ | committed sizing views |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests; cases/ for inputs we write, faults/ for planted patches |
| doc/ | design review table and measured run time |
| build/ | everything make builds; never committed |
