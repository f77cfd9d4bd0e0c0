Run time
========

We time the CI job, ``bash .ci/run`` on a clean clone with an empty HOME,
pinned to two cores with ``taskset -c``. It prints the wall and CPU time of
every recipe line of ``make test`` and ``make all`` through the shell
``.ci/timed-shell``, each bench prints its own wall and CPU time, and
signoff's report gives the time of each of its checks. Machines differ in
speed, so the unit tests' own time stands beside every run as the machine's
yardstick, and CI ends by printing the whole run against it. The
specification allows 60 minutes. Our goal is a whole run of at most 19
times the unit tests' time. On the machine that landed commit bb1edd9,
whose unit tests took 95 s, that is 30 minutes, so that a machine 1.7 times
slower still ends within the 60.

The whole run before and after
------------------------------

Both runs below were made at the same time on one eight-core machine, each
pinned to two cores of its own, from clean clones of commit ff43a06 (the
product of commit 63c4486 with the timing added) and of commit edd9a13.
Neither run had the machine to itself. The CI run of commit 63c4486, with
the machine nearly to itself, took 3655 s with unit tests of 190 s.

.. list-table::
   :header-rows: 1

   * - Stage
     - Before, commit ff43a06
     - After, commit edd9a13
   * - install, nothing was missing
     - 0 s
     - 0 s
   * - ``make test``
     - 943 s
     - 948 s
   * - ``make all``, the sign-off run and our checks after it
     - 3194 s
     - 2767 s
   * - whole run
     - 4137 s
     - 3715 s
   * - unit tests, ``Ran ... tests in``
     - 157.8 s
     - 168.7 s
   * - whole run over the unit tests
     - 26.2
     - 22.0

The change saves 422 s, a tenth of the run, and the goal is not met. The
whole run takes 22.0 times the unit tests' time, which on the machine of
commit bb1edd9 would be about 35 minutes, and on this machine it takes
62 minutes. An earlier pair of runs in the same way, of commit ff43a06 and
of commit 8c95869 (whose charge bench lost the 2.5 fC step at tt, section
"Run lengths"), took 4384 s and 3941 s with unit tests of 207.8 s and
209.6 s, or 21.1 and 18.8 times. The ratio thus moves by about a sixth with
the machine's load, since the load slows the benches more than the unit
tests.

The sign-off run's benches are 4096 s of CPU, 2050 s on two cores, more than
half of the run, and their figures must not move. We found no change to
them that saves more than a few percent and leaves every figure where it
was (section "Run lengths"). Reaching the goal on this machine would take
benches that cost less by their method, whose figures would then move and
have to be judged again, or fewer checks, which we did not consider. The
re-sizings that follow add devices to every bench (design review V5), so
the run will grow before it shrinks.

Steps of make test
------------------

CPU time is the user and system time of the step and of everything it
started. After the unit tests, which run alone so that their time stays a
yardstick, the checks run two at a time, so a check's wall time includes
waiting for a core.

.. list-table::
   :header-rows: 1

   * - Step
     - CPU before
     - wall before
     - CPU after
     - wall after
   * - ``make build``, the package, every netlist and GDS
     - 13 s
     - 13 s
     - 13 s
     - 13 s
   * - unit tests
     - 212 s
     - 160 s
     - 216 s
     - 172 s
   * - ``make accuracy``, the model against the schematic
     - 745 s
     - 535 s
     - 777 s
     - 763 s
   * - ``make accuracy-extracted``
     - 447 s
     - 233 s
     - 476 s
     - 453 s
   * - ``make jitter-hand-check``
     - 239 s
     - 442 s
     - 223 s
     - 228 s
   * - ``make band-check``
     - 58 s
     - 66 s
     - 4 s
     - 7 s
   * - ``make pump-check``
     - 18 s
     - 15 s
     - 17 s
     - 20 s
   * - ``make antenna``
     - 5 s
     - 8 s
     - 6 s
     - 7 s
   * - extraction of the macro for the checks
     - 2 s
     - 2 s
     - 2 s
     - 2 s
   * - ``make guard-ring-check``, ``make wiring-check``, ``make settling-check``
     - 10 s
     - 17 s
     - 9 s
     - 9 s
   * - the checks, two at a time
     - 1525 s
     - 769 s
     - 1514 s
     - 763 s

The two accuracy tests are most of the stage. The tool part of
``make accuracy`` takes its slopes at a 2 ps step, and its three lit runs of
60 ns on the schematic took 213 s, 179 s and 153 s of wall time in the run
of commit edd9a13. Apart from the band check, which now takes the extracted
comparison's runs (section "Work done twice"), the checks' CPU times moved
by 7 % or less. That is within the scatter between runs of the same code:
``make accuracy`` took 946 s of CPU in the first pair's run of commit
ff43a06 and 745 s in this one.

Inside the sign-off run
-----------------------

signoff ran two command benches at a time, one core each, with DRC beside
them. It plants two faults at a time, and the fault
``precharge_quarter_width`` runs all five lock benches on one core, since
signoff gives a fault's run the cores divided by the number of faults. That
fault now comes first in the list, so the other five share the second core
while it runs. A fault's time is from the first to the last file of its
folder.

.. list-table::
   :header-rows: 1

   * - Part
     - CPU before
     - wall before
     - CPU after
     - wall after
   * - DRC, ten cells
     - not recorded
     - 98 s
     - not recorded
     - 100 s
   * - LVS and parasitic extraction, ten cells
     - not recorded
     - 6 s and 6 s
     - not recorded
     - 6 s and 6 s
   * - lock bench, five corners
     - 365 s
     - 368 s
     - 373 s
     - 374 s
   * - charge bench, five corners
     - 1201 s
     - 1210 s
     - 1173 s
     - 1179 s
   * - jitter bench, five corners
     - 626 s
     - 632 s
     - 607 s
     - 610 s
   * - delay bench, 40 samples and the nominal
     - 2001 s
     - 2014 s
     - 1943 s
     - 1953 s
   * - spec check, the benches above
     - not recorded
     - 2230 s
     - not recorded
     - 2172 s
   * - fault ``precharge_quarter_width``
     - not recorded
     - 568 s
     - not recorded
     - 422 s
   * - fault ``slope_sign_flip``
     - not recorded
     - 282 s
     - not recorded
     - 8 s
   * - fault ``reset_spacing_cut``
     - not recorded
     - 88 s
     - not recorded
     - 42 s
   * - fault ``in_reset_short``
     - not recorded
     - 24 s
     - not recorded
     - 15 s
   * - fault ``dac_msb_gate_open``
     - not recorded
     - 17 s
     - not recorded
     - 15 s
   * - fault ``guard_ring_removed``
     - not recorded
     - 15 s
     - not recorded
     - 7 s
   * - faults check
     - not recorded
     - 701 s
     - not recorded
     - 423 s
   * - whole ``signoff run``
     - 5752 s
     - 2932 s
     - 4787 s
     - 2597 s

Our checks after the sign-off run now run the delay check, which uses two
threads, beside the model's delay sigma:

.. list-table::
   :header-rows: 1

   * - Step
     - CPU before
     - wall before
     - CPU after
     - wall after
   * - ``held in_peak``, ``held code`` three times, ``held jitter_floor``
     - 1 s
     - 1 s
     - 1 s
     - 1 s
   * - ``potlock.benches.spread``, the samples' offset and sigma
     - 1 s
     - 0 s
     - 1 s
     - 1 s
   * - ``delay_check``, the first sample at 2 ps and four times longer
     - 234 s
     - 143 s
     - 218 s
     - 159 s
   * - ``potlock spread``, the model's delay sigma
     - 104 s
     - 105 s
     - 98 s
     - 158 s
   * - the two above side by side
     - not recorded
     - not recorded
     - 316 s
     - 159 s
   * - ``accuracy --part benches`` and ``optical``
     - 13 s
     - 13 s
     - 10 s
     - 10 s

Work done twice
---------------

Three kinds of run were made twice in one CI run on the same netlist and
corner. Two of them are now made once.

* The fault ``slope_sign_flip`` plants a sign error in the model and runs
  the tool part of the accuracy test, first without the fault and then with
  it, each time simulating the same nine schematic runs at a 2 ps step that
  ``make accuracy`` had made. The fault sits in the model alone, so the
  command now takes ``--reuse build/accuracy`` and reads a run from there
  wherever its deck and cells are the same to the letter and its output
  holds no error line. Any other run is simulated as before. The fault is
  still caught, and the fault took 8 s against 282 s in the pair of runs
  of section "The whole run before and after".
* ``make band-check`` ran the dark ring at every corner's committed code and
  settled ``vauto``, which ``make accuracy-extracted`` also runs as the
  middle point of its period sweep. The two decks differ only by an idle
  inverter for the trip point, and both gave the same first and last edge
  to all seven printed digits at tt, ss 1.14 V and ff 1.26 V in the CI run
  of commit 63c4486. The band check now builds the accuracy test's deck for
  each corner and takes that run where deck and cells are the same, so
  ``make band-check`` runs after ``make accuracy-extracted``.
* ``make jitter-hand-check`` finds the balance and runs the static case at
  tt, as the sign-off run's jitter bench at tt does again. These took 17 s
  and 8 s in the CI run of commit 63c4486, and the hand check runs in ``make test``, before any sign-off
  run exists, so we left it as it is.

The delay check after the sign-off run repeats the held runs of the first
delay sample for its 2 ps run, since they are held runs at 10 ps with the
sample's own mismatch. They took about 20 s in the CI run of commit
63c4486, and we left them too.

Every held and free run of the warm benches and every lock bench run now
saves only the vectors that it writes out (``.save``). We ran the first
held run of delay sample 1 from the CI run of commit 63c4486 (35.5 ns at
tt) again with ngspice, each on a core of its own, with and without the
line. It took 13.53 s against 14.36 s, and the trace was the same byte for
byte. In the pair of runs the lock
bench's CPU time did not fall (365 s before, 373 s after), so there the
saving lies within the scatter.

Run lengths
-----------

The warm benches (charge, jitter and delay) spend their time in held runs,
which find the balance of the duty loop, and in free runs, which count the
delay over 64 periods. We measured how long each part of these runs takes
to settle and shortened a length only where the worst case showed room and
the figures stayed where they were.

The first held run of a bench starts from the DC operating point, where
``nbias``, ``pbias`` and the DAC's ``tail`` are far from their switching
means. The sign-off run of the CI run of commit 63c4486 holds 51 such runs,
45 of them distinct: the 40 delay samples and the nominal receiver at each
corner, whose charge and jitter benches share their first run. For each we
took the balance that the run's current would give with its 10-period
window opened after k periods instead of 60, divided by the loop's
conductance from the bench's first two held runs, and multiplied the
difference by the delay's sensitivity to ``vauto`` (0.10 ps/mV to
0.25 ps/mV). The table gives the worst case over the 51 runs.

.. list-table::
   :header-rows: 1

   * - Window opened after
     - 40 periods
     - 44 periods
     - 48 periods
     - 50 periods
     - 54 periods
   * - balance, worst difference from 60 periods
     - 1.48 mV
     - 0.92 mV
     - 0.54 mV
     - 0.40 mV
     - 0.19 mV
   * - as delay
     - 0.154 ps
     - 0.096 ps
     - 0.056 ps
     - 0.042 ps
     - 0.020 ps

The worst runs are delay samples at tt and the nominal receiver at ff
1.26 V (0.29 mV after 50 periods); at ss 1.14 V, ss 1.26 V and ff 1.14 V
the balance lies within 0.05 mV after 50 periods. We took 50 periods, the
shortest whose worst case stays within half of the 0.1 ps that the figures
may move, and the first held run now lasts 30.5 ns instead of 35.5 ns.
Before the whole run we ran the eight delay samples that moved most under
the attempt below (seeds 1, 13, 26, 29, 30, 32, 35 and 38) with the window
after 50 periods, each on a core of its own, and all eight printed the
delay of the CI run of commit 63c4486 within 0.002 ps.

In the pair of runs of section "The whole run before and after", every
figure of the sign-off table of commit edd9a13 equals that of commit ff43a06
to its last printed digit, except the nominal delay row, which moved from
-0.1088 ps to -0.1080 ps. In signoff's values the delay row's 3-sigma ends
moved by 0.0001 ps. Each of the 41 delay runs printed a delay within
0.002 ps of its delay before. The charge bench's least charge is the same at every corner and its
step delays moved by 0.017 ps at most, the lock bench printed the same
figures, and the jitter bench the same added jitter at every corner. The
delay check after the sign-off run printed the same three figures.

The other lengths stay as they were, for these reasons.

* The later held runs start their bias nodes where the run before measured
  them and open their window after 16 periods. Held runs of three delay
  samples at tt and of the nominal receiver at ss 1.14 V and ff 1.26 V,
  started that way from the nominal receiver's bias and run for 71 periods,
  put their balance 0.5 mV to 15 mV from the 60-period value after 16
  periods, the larger figures for samples whose mismatch moves the bias far.
  The free run settles what is left, and the delay check after the sign-off
  run (every settle four times longer) gives the first sample's delay 0.20 ps
  lower, so these runs decide only where the free run starts. A shorter
  window would move that start further, and we did not try one.
* A later held run whose ring has not locked is run again from the DC
  operating point, and that run keeps its 60 periods. With 50, in the first
  pair's run of commit 8c95869, the ring at tt and 2.5 fC had not locked
  after 50 periods, so the charge bench lost that step and printed a least
  charge of 3.54 fC instead of 2.5 fC. With 60 the step locks as before.
* The free run holds ``vauto`` at the preset for 20 periods. In the free
  runs of the same sign-off run the delay of each period still drifts at
  the end of the preset, by 0.5 ps from period 4 to period 20 in sample 27
  and by 10 ps in the 5.95 fC step at ff 1.26 V, so a shorter preset would
  leave that drift in the window. We did not try one.
* We tried starting every bench's first held run from bias values recorded
  per corner in the committed codes, with a 16-period window, which would
  have saved 22 ns a bench. In a sign-off run of the spec check on a clone
  of commit c1ecf6d, 40 of the 41 delay runs printed their delay within
  0.081 ps of the CI run of commit 63c4486, but sample 30 moved by 0.47 ps.
  That sample had ended its first run with 0.43 ps still to settle, close
  to the 0.5 ps bound, and the changed balance sent it to a second free run.
  The charge bench's step delays moved by up to 0.30 ps and the jitter by
  0.002 ps. We did not take it.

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
