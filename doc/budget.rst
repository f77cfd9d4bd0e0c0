Run time
========

The plan's budget table ("Potlock architecture", section "Budgets") was an
estimate until a whole sign-off run with a bench in it was timed. The figures
below come from ``taskset -c 0,1 bash .ci/run`` with an empty HOME on a clean
clone of commit 59e1ba6, pinned to two cores, with every other process of the
machine kept off those two cores.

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
     - 1328 s
     - Python package install, every netlist and GDS, 367 unit tests (608 s,
       most of it the fresh sizing run), ``make accuracy``, ``make
       pump-check``, ``make guard-ring-check``, ``make antenna`` and ``make
       band-check``
   * - signoff
     - 1002 s
     - the whole ``signoff run`` on a fresh build, then our checks of the
       peak of ``in``
   * - whole CI
     - 2330 s, about 39 minutes
     - the sum of the stages

Inside that sign-off run, by signoff's report:

.. list-table::
   :header-rows: 1

   * - Check
     - Time
     - Runs
   * - DRC, ten cells
     - 70 s
     - the kit's KLayout deck
   * - LVS and extraction, ten cells
     - 6 s each
     - Magic and Netgen
   * - spec, the lock bench
     - 167 s
     - five cold-start runs of 183.5 ns on the extracted netlist, 48 s to 52 s
       each on one thread, two at a time
   * - faults, six entries
     - 834 s
     - from the run folders' times: the spacing cut 2.5 minutes, the other
       two layout faults under a minute each, the slope-sign fault 5.7
       minutes (the accuracy runs on the clean and the patched copy), and the
       quarter-width precharge 10.4 minutes (a rebuild, extraction and five
       lock runs, sharing the two cores with the slope fault)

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

Projection
----------

From the measured 52 s of a 183.5 ns run, with run time taken in proportion
to simulated time and, for the jitter bench's 1 ps trnoise step, eight times
the 10 ps time:

.. list-table::
   :header-rows: 1

   * - Item
     - Runs
     - CPU minutes
   * - lock, cold start, 183.5 ns (measured)
     - 5
     - 4.3
   * - charge, warm start, about 250 ns
     - 5
     - 6
   * - jitter, twin warm runs of 60 ns at a 1 ps step
     - 5 pairs
     - 23
   * - delay, warm start, 30 ns
     - 40
     - 6
   * - quarter-width precharge fault (measured)
     - 5
     - about 6
   * - DRC, LVS, extraction, the other five faults (measured)
     - 
     - about 14
   * - whole sign-off run
     - 
     - about 59, so 30 minutes on two cores

With the test stage's 22 minutes, the whole CI would come to about 52
minutes on two cores, inside the 60 minutes but with little room. The
jitter bench's step is the largest item, so its trnoise step from the .noise
bandwidth and its run length are the next things to measure. Of the test
stage, the fresh sizing run and the slope-sign fault's second accuracy run
are the largest parts we could shorten.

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
