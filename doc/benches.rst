Benches
=======

The benches run the receiver as the specification describes it: a
photodiode of 10 fF on ``in``, driven by triangular pulses of 10 ps half-max
width at 2.0 GHz, and 10 fF on ``out``. Each corner runs at the one DAC code
that ``design/codes.json`` commits for it. The pulse trains are written by
``python -m potlock.benches.pulses`` to ``tests/cases/pulses_10fc.spice`` and
``tests/cases/pulses_5fc.spice``.

Lock bench
----------

``python -m potlock.benches.lock`` is a command bench of signoff on
``clock_receiver``, run once for each corner on the extracted netlist. It
starts cold, with ``vauto`` at 0 V, and runs for 150 ns and 67 periods with a
10 ps step. The step was checked once with ``python -m potlock.benches.lock
--corner tt --step-ps 2`` on the schematic of commit 15a963f at the sizing's
code 17. Against the 10 ps run it gave the same counts, every pulse-to-edge
delay within 0.4 ps, a spread of 2.19 ps against 2.24 ps and the same supply
current, in four times the run time.

The counters (``potlock/benches/counters.py``) count the input pulses and
the rising edges of ``out`` over one window of exactly 64 periods, opening
midway between two pulses after 150 ns. Both ends keep 25 ps from every
pulse and edge, and the window moves by a quarter period where an edge comes
closer. Each edge is paired with the last pulse before it, which gives the
pulse-to-edge delays and their spread.

Results at the committed codes on the extracted netlist, from ``signoff
run`` in the CI run of commit 59e1ba6 (a local run before it gave the same
figures):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Count difference
     - Spread (ps)
     - Lock time (ns)
     - Supply (uA)
     - Duty (%)
     - Peak of in (V)
     - in below Vm (mV)
     - reset low before pulse (ps)
     - vauto (V)
   * - tt
     - 13
     - 0
     - 2.77
     - 76
     - 137.4
     - 51.5
     - 1.635
     - -107.8
     - 171.1
     - 0.488
   * - ss_1v14
     - 63
     - 0
     - 1.64
     - 32
     - 126.1
     - 48.5
     - 1.606
     - 171.7
     - 138.4
     - 0.303
   * - ss_1v26
     - 15
     - 0
     - 2.15
     - 64.5
     - 145.8
     - 51.1
     - 1.678
     - -5.8
     - 156.8
     - 0.467
   * - ff_1v14
     - 11
     - 0
     - 3.84
     - 93
     - 128.9
     - 53.5
     - 1.578
     - -147.9
     - 173.7
     - 0.523
   * - ff_1v26
     - 7
     - 0
     - 1.76
     - 82.5
     - 144.9
     - 52.5
     - 1.715
     - 19.4
     - 169.3
     - 0.767

The rows lock_2ghz, lock_phase and supply_current pass at every corner, and
the duty stays inside the stretch row's 45 % to 55 %. Two figures miss.

* The peak of ``in`` at cold start lies between 1.58 V and 1.72 V, above the
  1.5 V that our own check holds it to (``python -m potlock.benches.held
  in_peak``). While ``vauto`` is near 0 V the precharge runs at full strength
  and nothing discharges ``in`` (design review T2).
* ``in`` should lie at least 60 mV below Vm when the pulse arrives. It does at
  ss and 1.14 V, but at ff and 1.26 V the margin is 19 mV, and at tt, ss and
  1.26 V and ff and 1.14 V ``in`` is already above Vm. There the ring crosses
  on its own just before the pulse, and the pulse locks it by lengthening the
  discharge. Lock holds with a spread under 4 ps, so this costs no row, but
  the margin the sizing was built on is not there after extraction.

Free-running bench
------------------

``python -m potlock.benches.free_running`` runs the ring with no light,
``in`` started at 0 V and ``vauto`` held by a source on ``xdut.vauto`` at the
value that ``design/codes.json`` records for the corner. It counts 20 periods
of ``reset`` from its fifth rising edge in a 30 ns run with a 10 ps step.
On the extracted netlist of commit 15a963f at tt and the sizing's code 17,
that step gave 1.342 GHz against 1.344 GHz with a 2 ps step.

signoff runs only benches that a row of the specification uses, so ``make
band-check`` runs this bench at every corner on the netlist that ``signoff
extract`` writes, and ``python -m potlock.benches.held band`` holds each
result to 1.6 GHz to 2.0 GHz. A corner outside fails unless it is a listed
miss in ``design/accepted_misses.toml``.

Lock search
-----------

``python -m potlock codes --search`` chooses each corner's code at design
time. It runs the lock bench and then the free-running bench, at the
``vauto`` that the lock run settled to, on the extracted netlist. The first
round takes the previous code scaled by 0.5 to 2, two more rounds close in on
the band's middle, and a bisection finds the ends of the locking range,
assuming the range has no hole. The locking code whose dark ring lies nearest
1.8 GHz is committed. The run on the design of commit 15a963f took 20
minutes with six runs at a time, and every run is in
``design/code_search.json``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Locked vauto (V)
     - Dark ring (GHz)
     - Locking codes
     - Next code down
   * - tt
     - 13
     - 0.488
     - 1.987
     - 7 to 32
     - 1.576 GHz at 12
   * - ss_1v14
     - 63
     - 0.303
     - 1.591
     - 11 to 63
     - 1.582 GHz at 62
   * - ss_1v26
     - 15
     - 0.467
     - 1.796
     - 7 to 63
     - 1.545 GHz at 13
   * - ff_1v14
     - 11
     - 0.523
     - 2.168
     - 7 to 20
     - 1.416 GHz at 10
   * - ff_1v26
     - 7
     - 0.767
     - 1.490
     - 5 to 12
     - 2.258 GHz at 9, the next code up

Three corners have no locking code inside the band, and they stand as listed
misses. Codes come in pairs with the same number of units (code0 and code1
weigh one unit each), and one unit moves the dark ring by 0.4 GHz to 0.8 GHz
on the extracted netlist, more than the band is wide (design review T1). At ss
and 1.14 V even code 63 runs below the band. The extracted ring is slower than
the model's, by 23 % at tt and the sizing's code 17 (1.34 GHz in that run
against the view's 1.74 GHz). Extraction adds 40 fF of wiring on ``tail`` and 4 fF on ``reset``,
but no run has yet separated the causes of the difference.

Quarter-width precharge
-----------------------

The fault ``precharge_quarter_width`` sets the precharge switch and source to
0.5 um, a quarter of the sized width, and keeps the committed codes. In the
faults check of the CI run of commit 59e1ba6, at the committed codes, the
receiver still locked at all five corners, with count
difference 0 and spreads of 0.03 ps to 1.3 ps. The pump lowered ``vauto`` to
0.17 V to 0.52 V, against 0.30 V to 0.77 V with the full precharge, so the
narrow precharge source carried the current that the loop needed, and the
duty fell to 32 % to 49 %. A first run with ``signoff sim`` at the sizing's
predicted codes locked at all five corners too. The tuning range of
``vauto`` absorbs a precharge four times weaker, so lock_2ghz does not catch
the fault, and it stands in ``signoff/pending`` with this analysis.
