Run time
========

The plan's budget table ("Potlock architecture", section "Budgets") was an
estimate until whole sign-off runs with benches in them were timed. The
figures below come from ``taskset -c 0,1 bash .ci/run`` with an empty HOME on
a clean clone of commit 90d6292, pinned to two cores that no other process
used. A lit run of ours held one of the other six cores for about a minute
during the sign-off stage.

CI stages
---------

.. list-table::
   :header-rows: 1

   * - Stage
     - Time on two cores
     - What it does
   * - install
     - 0 s
     - make and patch were present, so nothing was installed
   * - test
     - 645 s
     - Python package install, every netlist and GDS, 705 unit tests
       (102 s), then two at a time ``make accuracy``,
       ``make accuracy-extracted``, ``make pump-check``,
       ``make guard-ring-check``, ``make antenna``, ``make band-check``,
       ``make jitter-hand-check``, ``make wiring-check`` and
       ``make settling-check``
   * - signoff
     - 1907 s
     - the whole ``signoff run`` on a fresh build, then our checks of the
       peak of ``in``, the codes and the jitter floor, the delay samples'
       spread and nominal, the first delay sample against a finer and a
       longer run, the model against the charge and jitter benches and the
       optical report
   * - whole CI
     - 2552 s, 43 minutes
     - the sum of the stages

Inside that sign-off run, by signoff's report:

.. list-table::
   :header-rows: 1

   * - Check
     - Time
     - Runs
   * - DRC, ten cells
     - 65 s
     - the kit's KLayout deck
   * - LVS and extraction, ten cells
     - 6 s each
     - Magic and Netgen
   * - spec, the lock, charge, jitter and delay benches
     - 1355 s
     - 56 command benches on the extracted netlist, which signoff ran side
       by side, more of them at once than the two cores
   * - faults, six entries
     - 397 s
     - the three layout faults, the guard-ring and slope-sign faults, and the
       quarter-width precharge, which rebuilds, extracts and runs five lock
       benches

Each bench prints its own time, which holds waiting as well as work, since
several benches shared the two cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_1v14
     - ss_1v26
     - ff_1v14
     - ff_1v26
   * - lock, 183.5 ns cold start (s)
     - 48
     - 51
     - 47
     - 51
     - 45
   * - charge, steps locked, then one that fails
     - 7, the floor held
     - 3
     - 7, the floor held
     - 5
     - 4
   * - charge (s)
     - 159
     - 117
     - 142
     - 117
     - 145
   * - jitter (s)
     - 85
     - 88
     - 75
     - 64
     - 61

The delay bench ran 41 times at tt, once without mismatch in 25 s and 40
samples in 19 s to 53 s each, median 31.5 s and 1271 s in all. A sample costs
two to five held runs, an AC point, one or two free runs of 46.5 ns and a DC
sweep. Timed as a whole process, ``python -m potlock.benches.delay --corner
tt`` on the extracted netlist took 18.7 s on one otherwise idle core with
the bench as commit 61b2d71 holds it, and three more runs at commit 4b4e474,
while a CI run held two other cores, took 28.7 s to 35.4 s, median 31.0 s.

Other runs
----------

The CI run of commit 94f7fd5, before the extracted accuracy, the wiring
check and the settling check joined the test stage, took 2462 s (test
521 s, sign-off 1941 s, of which spec 1426 s and faults 428 s), with single
delay runs and unit tests of ours on the other six cores.
The CI run of commit 245d4f9, with the same benches and checks and the same
pinning, took 2014 s (test 385 s, sign-off 1629 s, of which spec 1103 s and
faults 428 s), while we ran nothing else on the machine. The CI run of
commit 61b2d71, the first with the delay bench, took 2237 s (test 327 s,
sign-off 1910 s, of which spec 1342 s and faults 557 s), with a 40-sample
design-time Monte Carlo and single checks running on the other cores.
Before the delay bench, the runs of commits 5d55092 and 42bbd25 took 3240 s
and 2661 s, both beside another CI run on the same machine. With the delay
bench the four runs took 34 to 43 minutes. The spread comes from the
machine's load, so we keep about ten minutes in hand below the 60 minutes.

Against the plan
----------------

The plan budgeted 12 CPU minutes for the charge ladders, 13 for the jitter
pairs and 11 for the 40 delay samples. In the run of commit 90d6292 the
ladders took 680 s of wall time, the jitter calls 373 s and the delay
samples 1246 s, each bench sharing the two cores with the others. A delay
sample is about three times the plan's 30 ns of simulation, because it
finds its own balance first (design review U3), and that is where its time
goes. The whole CI stays at 43 minutes, inside the 60.

Where the lock bench's time goes
--------------------------------

The lock bench simulates 183.5 ns, which the window fixes: 150 ns to settle
and 64 periods to count, with three periods more so that the counters may
move the window. The extracted netlist holds 102 transistors and 249
capacitors, and a run on it takes about as long as on the schematic (54 s
against 74 s at tt, on a busier machine for the schematic), so the
parasitics cost little. The PSP models' device evaluations set the cost.

The printing step is the one lever that paid. ngspice caps its internal
step at the printing step, and 10 ps instead of 2 ps cut a schematic run at
tt from 315 s to 76 s. Checked once against the 2 ps run, the counts were
equal, every pulse-to-edge delay agreed within 0.4 ps, the spread was
2.24 ps against 2.19 ps, and the supply current and the duty agreed to four
digits. The free-running bench took the same step: 13 s instead of 43 s at
tt on the extracted netlist, with 1.342 GHz against 1.344 GHz. A looser
``reltol`` bought 10 % in an earlier measurement ("IHP SG13G2 facts",
section "Speed") and was not taken.

Sizing run
----------

A fresh sizing run (``python -m potlock size --workers 1``) now shares the
work that it used to repeat, and every figure of the view it writes is the
same to the last bit. One cache per device table keeps each corner's delay
tables, current grids and locks, so that choices that differ only in the
reference share the precharge's tables, and the final evaluation and the
predictions find the search's locks. The rise of ``in`` reads neither the
code nor the reset branch, so each rise is worked out once for every code
that scans it, and a locked cycle stops its tail rounds once a round leaves
the tail where it found it. The cycle's root finding, interpolation and
pulse shape call brentq's C loop directly or repeat numpy's arithmetic in
plain Python, and the delay table looks up all the currents of a step at
once. The model's unit tests hold each of these to the form it replaces.
The times below are whole-process figures of that command on our shared
development machine, which had other jobs running on most of its eight
cores, so the commit's code took about twice as long as in the earlier run.
The runs of commits d39529b and 62db503 sized with the estimates that the
committed view records (``--wiring estimate``) and wrote the committed view
again bit for bit. The saturated falling edge finds the tail halfway down
with brentq in every fall, and the cycle now also scans starts above Vm,
which costs the later commit its extra 8 s. With the extracted wiring the
sizing stops at ss 1.14 V ("The model against the extracted macro").

.. list-table::
   :header-rows: 1

   * - Code
     - Runs
     - Wall time, median
     - Range
   * - commit 74e5e81
     - the earlier single run
     - 649 s (10 min 49 s)
     -
   * - commit 74e5e81
     - two, a third stopped by the time limit
     - 1384 s
     - 1239 s to 1528 s
   * - with the shared cache
     - three, after one run to warm up
     - 50 s
     - 46 s to 57 s
   * - commit d39529b, with the wiring view
     - three, after one run to warm up, pinned to one core
     - 25.1 s
     - 23.0 s to 32.0 s
   * - commit 62db503, with the saturated falling edge and the leading ring
     - three, after one run to warm up, pinned to one core
     - 32.8 s
     - 31.8 s to 33.6 s
   * - commit 66b9ca5, with scipy bounded
     - three, after one run to warm up, pinned to one core
     - 35.0 s
     - 32.5 s to 42.5 s

The run of commit 66b9ca5 shared the machine with the unit tests on two
other cores and wrote the committed view bit for bit. Its model code is
that of commit 62db503, so the 2 s between them is the machine's.

The cycle's root finding calls brentq's C loop by its private name in
scipy, which a later release may rename or change. We therefore tried the
public ``scipy.optimize.brentq`` with the same tolerances, which made the
sizing 34 % slower (median of three pairs, 42.8 s against 32.3 s), and
Brent's method in plain Python with the same steps, which made it 62 %
slower (46.9 s against 29.0 s). Both wrote the committed view bit for bit.
The sizing makes about 750 000 root calls with about 7 million function
evaluations, so the wrapper's NaN test on every value and the Python
loop both count. We kept the C loop and bounded scipy in
``pyproject.toml`` to 1.11.1 up to but not including 1.18. Under each of
the 19 releases in that range (1.11.1 to 1.17.1, with numpy 1.26.4, 2.2.6
or 2.4.6 as pip chose), each in its own virtual environment,
``python -m unittest tests.test_model`` passed, which compares ``root``
with the public brentq bit for bit on 160 drawn functions, and
``python -m potlock size --workers 1 --wiring estimate`` wrote the
committed view bit for bit. A unit test fails where the installed scipy
lies outside the bound.
