Run time
========

The plan's budget table ("Potlock architecture", section "Budgets") was an
estimate until whole sign-off runs with benches in them were timed. The
figures below come from ``taskset -c 2,3 bash .ci/run`` with an empty HOME on
a clean clone of commit 5d55092, pinned to two cores that no other process
of ours used. Another CI run of the earlier commit 4837493 ran on two other
cores at the same time, so the two shared the machine's memory.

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
     - 922 s
     - Python package install, every netlist and GDS, 543 unit tests
       (136 s, the fresh sizing run now under a minute), then two at a time
       ``make accuracy``, ``make pump-check``, ``make guard-ring-check``,
       ``make antenna``, ``make band-check`` and ``make jitter-hand-check``
   * - signoff
     - 2318 s
     - the whole ``signoff run`` on a fresh build, then our checks of the
       peak of ``in``, the codes and the jitter floor, the model against the
       charge and jitter benches and the optical report
   * - whole CI
     - 3240 s, 54 minutes
     - the sum of the stages

The run of commit 4837493 took 1554 s for the test stage, when the accuracy
test's period-model sweep still ran at a 2 ps step and the checks after the
unit tests ran one at a time, and 2433 s for sign-off, 3987 s in all. Taking
the sweep to a 10 ps step and running two checks at a time saved 632 s.

Inside the sign-off run of commit 5d55092, by signoff's report:

.. list-table::
   :header-rows: 1

   * - Check
     - Time
     - Runs
   * - DRC, ten cells
     - 123 s
     - the kit's KLayout deck
   * - LVS and extraction, ten cells
     - 8 s each
     - Magic and Netgen
   * - spec, the lock, charge and jitter benches
     - 1284 s
     - fifteen command benches on the extracted netlist, which signoff ran
       side by side, more of them at once than the two cores
   * - faults, six entries
     - 1016 s
     - the three layout faults, the guard-ring and slope-sign faults, and the
       quarter-width precharge, which rebuilds, extracts and runs five lock
       benches

Each bench prints its own time. These are the times of the sign-off run of
commit 4837493, with up to eight benches sharing two cores, so they hold
waiting as well as work.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_1v14
     - ss_1v26
     - ff_1v14
     - ff_1v26
   * - lock, 183.5 ns cold start (s)
     - 95
     - 92
     - 99
     - 97
     - 93
   * - charge, steps locked, then one that fails
     - 7, the floor held
     - 3
     - 7, the floor held
     - 5
     - 4
   * - charge (s)
     - 350
     - 260
     - 308
     - 241
     - 239
   * - jitter (s of CPU)
     - 131
     - 153
     - 153
     - 143
     - 137

A jitter call spends about 27 s on the balance, 15 s on the five .noise
decks, 28 s on the static check and 30 s to 50 s on each twin. A charge step
costs two held runs of 13.5 ns, one AC point and a free run of 46.5 ns, about
75 ns of simulation, and a step whose settling misses the bound adds a free
run. The first held run of a call waits 30 ns for the slow nodes.

Against the plan
----------------

The plan budgeted 12 CPU minutes for the charge ladders and 13 for the jitter
pairs. Design-time runs on our busy development machine took 190 s to 300 s
for a charge call and 120 s to 165 s for a jitter call, so the ladders come
to about 20 CPU minutes, above the plan, and the jitter pairs to about 12. The whole CI now
takes about 54 minutes on two cores, inside the 60 minutes, but the
40-sample delay bench of the next issue does not fit on top of it as things
stand. At about 100 ns a sample, as the plan expects with the balance preset,
and with two held runs and an AC point beside each, the 40 samples come to
about 25 CPU minutes, 12 minutes on two cores. The largest items left to
shorten are the faults stage (the quarter-width fault's rebuild and five
lock runs, and the slope fault's accuracy runs at a 2 ps step), the accuracy
test's tool part at 2 ps, and the charge ladder's lower steps, which are
characterisation.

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
