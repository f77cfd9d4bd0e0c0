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
starts from the DC operating point with the supply already up and ``vauto`` at
0 V, and runs for 150 ns and 67 periods with a 10 ps step. The step was
checked once with ``python -m potlock.benches.lock --corner tt --step-ps 2``
on the schematic of commit 15a963f at the sizing's code 17. Against the 10 ps
run it gave the same counts, every pulse-to-edge delay within 0.4 ps, a spread
of 2.19 ps against 2.24 ps and the same supply current, in four times the run
time.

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

* The peak of ``in`` lies between 1.58 V and 1.72 V from this start, above
  the 1.5 V that our own check holds it to (``python -m potlock.benches.held
  in_peak``). While ``vauto`` is near 0 V the precharge runs at full strength
  and nothing discharges ``in`` (design review T2). When light is present
  while the supply comes up, or returns after a dropout, the peak is higher,
  because nothing discharges ``in`` until the bias is up.
* ``in`` should lie at least 60 mV below Vm when the pulse arrives. It does at
  ss and 1.14 V, but at ff and 1.26 V the margin is 19 mV, and at tt, ss and
  1.26 V and ff and 1.14 V ``in`` is already above Vm. There the ring crosses
  on its own just before the pulse, and the pulse locks it by lengthening the
  discharge. Lock holds with a spread under 4 ps, so this costs no row, but
  the margin the sizing was built on is not there after extraction.

Settled operating point
-----------------------

The duty loop settles slowly, so the lock bench's window at 150 ns still
sees ``vauto`` moving. ``python -m potlock.benches.settled`` runs the lock
bench's cold start for 900 ns at each corner's committed code and records,
beside the code in ``design/codes.json``, the mean ``vauto`` and the mean
pulse-to-edge delay over the last 64 periods, with what is still to come.
We take that remainder from the means of the last three windows of 64
periods by Aitken's extrapolation, since a first-order loop decays
geometrically. The run stops short of 950 ns because ngspice 45 sets the
repeating PWL of the pulse train to vdd at some pulse starts after that,
which the pulse check of the counters caught in a first run of 1000 ns.

Run on the extracted netlist of commit 74e5e81 at the committed codes:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - vauto in the lock window (V)
     - Settled vauto (V)
     - Still to come (mV)
     - Settled delay (ps)
     - Still to come (ps)
   * - tt
     - 13
     - 0.488
     - 0.5639
     - 0.09
     - 230.04
     - 0.011
   * - ss_1v14
     - 63
     - 0.303
     - 0.3434
     - 0.44
     - 331.72
     - 0.109
   * - ss_1v26
     - 15
     - 0.467
     - 0.5274
     - 0.02
     - 263.06
     - 0.003
   * - ff_1v14
     - 11
     - 0.523
     - 0.6101
     - 0.09
     - 197.68
     - 0.011
   * - ff_1v26
     - 7
     - 0.767
     - 0.7905
     - 0.00
     - 167.60
     - 0.000

The same run also gives the settling time, for comparison with the equation
model's prediction (design review T3). For each period from one pulse peak to
the next, we take the mean ``vauto`` and the pulse-to-edge delay. The settling
time is the start of the first period after which every period stays within
10 mV of the settled ``vauto``, or within 1 ps of the settled delay. A period
that does not have exactly one edge counts as not settled. The bench fails if
the last period lies outside the band. ``python -m potlock.benches.settled
--jobs 4`` at commit 177df7c on ``build/extracted/clock_receiver.spice`` gave
the settled values above again, digit for digit, and these settling times from
the cold start at 0 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled vauto (V)
     - vauto within 10 mV (ns)
     - Delay within 1 ps (ns)
   * - tt
     - 0.5639
     - 385.0
     - 403.0
   * - ss_1v14
     - 0.3434
     - 380.5
     - 515.0
   * - ss_1v26
     - 0.5274
     - 339.0
     - 366.0
   * - ff_1v14
     - 0.6101
     - 393.0
     - 413.0
   * - ff_1v26
     - 0.7905
     - 193.5
     - 194.0

At ss and 1.14 V the extracted macro takes 380 ns to bring ``vauto`` within
10 mV, against the 156 ns of the earlier stand-in in T3. The delay settles
last there. In the same run's traces between 300 ns and 500 ns it moves by
0.23 ps for each millivolt of ``vauto``, about twice as much as at the other
corners, so its 1 ps band is only about 4 mV of ``vauto`` wide.

A new lock search removes these entries, and the warm benches fail until the
long run has been repeated at the new codes.

Warm starts
-----------

The charge and jitter benches start warm (``potlock/benches/warm.py``). Each
finds the duty loop's balance point for its own charge, presets ``vauto``
there and counts once the loop has settled, as the plan describes ("Potlock
architecture", section "Testbenches").

1. Two short runs hold ``vauto`` with a source, 15 mV below and above a
   guess. The source's mean current over whole periods is the pump's net
   current, so the zero between the two is the balance, the slope of the
   current is the loop's conductance G, and the two mean delays give the
   delay's sensitivity to ``vauto``. Where the zero lies outside the pair,
   more held runs follow until two of them bracket it within 30 mV.
2. An AC point with ``in`` held at half the supply gives the capacitance C
   on ``vauto`` at the balance. At the ring's own operating point the loop's
   gain reaches ``vauto`` through the precharge source and the AC point
   reads nonsense, sometimes a negative capacitance.
3. A free run holds ``vauto`` at the preset through a switch for 10 ns
   while the ring locks, lets it go, waits 3 ns and counts.
4. The delay still to settle is the drift of ``vauto`` over the counting
   window times the loop's time constant C / G times the sensitivity, since
   the loop obeys C dv/dt = G (v_end - v). It must be at most 0.5 ps. When it
   is not, the free run is repeated from the preset that this estimate
   points to, and once more from a secant through the two runs, which also
   takes up the step that the release itself puts on ``vauto``.

Two slow nodes shape these runs. When the units and the pump start to
switch, the mean of ``nbias`` falls by about 14 mV (design review T5) and
the mean of the DAC's ``tail`` rises by about 130 mV from its operating
point, with time constants of 6 ns to 8 ns, and the pump's current follows
them. Held runs of 8 ns at ff and 1.26 V put the balance 3 mV to 8 mV away
from the free loop's, and a free run released after 3 ns saw ``vauto`` dip by
6 mV. So the first held run of a bench waits 25 ns and records the mean of
``nbias``, ``pbias``, ``tail``, ``in``, ``n1``, ``reset`` and ``out_b``, and
every later run starts those nodes there with ``.ic``, which leaves about a
tenth of the drift. The 25 ns come from the first held runs of a whole
sign-off run ("Run time", section "Run lengths"). A later held run whose
ring has not locked is run again from the DC operating point for 30 ns,
since at tt and 2.5 fC the ring took longer than 25 ns to lock there.

Charge bench
------------

``python -m potlock.benches.charge`` is a command bench of signoff on
``clock_receiver``, one call a corner at the committed code. It starts at
10 fC from the settled ``vauto`` of ``design/codes.json`` and steps the
charge down a fixed ladder: quarter octaves from 10 fC to 5 fC, where the
extreme corners lose lock, then half octaves to a floor of 2.5 fC in CI
(10, 8.41, 7.07, 5.95, 5, 3.54 and 2.5 fC). ``--floor 1.25`` adds 1.77 fC
and 1.25 fC for the datasheet. Every step finds its own balance, since each
step moves it (design review U4), and is counted over 64 periods as the lock
bench counts. A step holds lock with count difference 0 and a phase spread
of at most 25 ps, the limits of lock_2ghz and lock_phase. The ladder stops at
the first step that does not.

The bench prints ``min_lock_charge_fc``, the lowest charge of the unbroken
run of locked steps from 10 fC, and the mean delay of every locked step as
``delay_ps_at_Q_fc``. When 10 fC itself does not hold it prints no least
charge, so the row fails, and when the 10 fC step cannot be judged the bench
exits with an error. A lower step that has not settled within 0.5 ps after
three free runs, or whose ring slips so that no counting window clears its
edges, ends the ladder as not locked, so the least charge is then taken from
the steps above it, which can only make it larger.

Run at design time with ``python -m potlock.benches.charge --corner CORNER
--netlist build/extracted/clock_receiver.spice`` on the extracted netlist of
commit 74e5e81, at the committed codes. The ``signoff run`` of the CI run of
commit 4837493 printed the same least charges and delays to the digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Least charge (fC)
     - Next step down
     - Delay at 10 fC (ps)
     - Settled delay of the long run (ps)
   * - tt
     - 13
     - 2.5 or less
     - the floor held lock
     - 229.93
     - 230.04
   * - ss_1v14
     - 63
     - 7.07
     - 5.95 fC, 63 edges for 64 pulses
     - 331.72
     - 331.72
   * - ss_1v26
     - 15
     - 2.5 or less
     - the floor held lock
     - 262.91
     - 263.06
   * - ff_1v14
     - 11
     - 5
     - 3.54 fC, the ring did not lock with vauto held 15 mV below the guess
     - 197.61
     - 197.68
   * - ff_1v26
     - 7
     - 5.95
     - 5 fC, 65 edges
     - 167.62
     - 167.60

Every corner holds the lock_charge row (at most 10 fC), and the least charge
spans 2.5 fC or less to 7.07 fC, with the slow corner at 1.14 V the worst. At 10 fC the warm start lands within 0.15 ps
of the long cold start's settled delay at every corner, which checks the
balance, the preset and the settling rule against a run that simply waited.

The mean pulse-to-edge delay at each locked step, in ps, is the receiver's
delay against charge per pulse. At the slow corner the pulse sets less of the
edge as the charge falls and the delay grows, while at the fast corners the
ring's own ramp takes over and the delay shrinks.

.. list-table::
   :header-rows: 1

   * - Charge (fC)
     - tt
     - ss_1v14
     - ss_1v26
     - ff_1v14
     - ff_1v26
   * - 10
     - 229.93
     - 331.72
     - 262.91
     - 197.61
     - 167.62
   * - 8.41
     - 229.09
     - 341.78
     - 264.29
     - 195.05
     - 164.77
   * - 7.07
     - 227.14
     - 359.47
     - 264.99
     - 191.16
     - 159.79
   * - 5.95
     - 223.90
     -
     - 265.29
     - 183.76
     - 145.30
   * - 5
     - 219.65
     -
     - 265.02
     - 168.64
     -
   * - 3.54
     - 203.71
     -
     - 262.85
     -
     -
   * - 2.5
     - 152.82
     -
     - 258.72
     -
     -

The phase spread of every locked step was 0.03 ps to 0.48 ps, except 13.26 ps
at tt and 2.5 fC, where the ring's own ramp sets most of the edge. The delay
still to settle was at most 0.39 ps.

A rerun of every corner with every step twice as long (``--stretch 2``, the
held runs, the preset and the settle doubled and the last 64 of 128 periods
counted) gave the same least charge at every corner. The tt rerun used the
bench as committed. The other four used a version that differed only in how
it treats a held run whose ring has not locked, which none of their locked
steps met. At tt and 2.5 fC the longer run gave a delay of 148.95 ps and a
spread of 3.61 ps, so that step's delay is good to about 4 ps. On the
extracted wiring the model of commit 3ac1222 predicts 3.90 fC at tt and
7.60 fC at ff and 1.26 V at these codes and finds no lock at ss and 1.14 V,
so its least charge misses the bench's at all three corners and stands as a
listed miss of ``python -m potlock.accuracy --part benches``.

Free-running bench
------------------

``python -m potlock.benches.free_running`` runs the ring with no light,
``in`` started at 0 V and ``vauto`` held by a source on ``xdut.vauto`` at the
settled value that ``design/codes.json`` records for the corner. It counts 20 periods
of ``reset`` from its fifth rising edge in a 30 ns run with a 10 ps step.
On the extracted netlist of commit 15a963f at tt and the sizing's code 17,
that step gave 1.342 GHz against 1.344 GHz with a 2 ps step.

signoff runs only benches that a row of the specification uses, so ``make
band-check`` runs this bench at every corner on the netlist that ``signoff
extract`` writes, and ``python -m potlock.benches.held band`` holds each
result to 1.6 GHz to 2.0 GHz. A corner outside fails unless it is a listed
miss in ``design/accepted_misses.toml``.

Model against the extracted macro
---------------------------------

The macro that we sign off is the extracted one, so ``python -m
potlock.accuracy --part extracted`` (``make accuracy-extracted``) compares
the model with runs of the extracted netlist as well as the schematic. Each
corner runs at its committed code and at the settled ``vauto`` that
``design/codes.json`` records, and the model takes the wiring capacitance of
``design/wiring.json``. The macro's subcircuit is flat, so the part adds the
schematic inverter for the trip point. At tt, ss 1.14 V and ff 1.26 V a dark
run with ``vauto`` held gives the frequency and the dark slope, and a lit run
started warm from the settled ``vauto`` gives the lit slope, both margins,
the supply current and the trip point. The model's locked ``vauto`` is
compared with the settled value itself. The part then sweeps the dark ring
over ``vauto`` and code around every corner's point as the check
``period_extracted``. The whole part took 257 s on one core at commit
0b4f58c. Only ``vauto`` is preset in the lit runs, so by 40 ns it has moved
from the settled value by 3 mV at tt and by 6 mV and 9 mV at ss 1.14 V and
ff 1.26 V. "The model against the extracted macro" gives the results and
what the model still misses.

Lock search
-----------

``python -m potlock search`` chooses each corner's code at design time. It
runs the lock bench and then the free-running bench, at the ``vauto`` that the
lock run settled to, on the extracted netlist. The first round takes the
previous code scaled by 0.5 to 2, two more rounds close in on the band's
middle, and a bisection finds the ends of the locking range, assuming the
range has no hole. The locking code whose dark ring lies nearest 1.8 GHz is
committed. The run on the design of commit 15a963f took 20 minutes with six
runs at a time, and every run is in ``design/code_search.json``. Those records
were written before the search had a command of its own, so they name it
``python -m potlock codes --search``.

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
against the view's 1.74 GHz at the time). Extraction adds 40 fF of wiring on
``tail`` and 4 fF on ``reset``, and with that wiring the model's dark ring now
lies within 6 % of the extracted macro ("The model against the extracted
macro").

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

Jitter bench
------------

``python -m potlock.benches.jitter`` is a command bench of signoff on
``clock_receiver`` that measures the jitter the receiver's own devices add to
the pulse-to-edge delay. A transient in ngspice carries no device noise, so
the bench finds the noise with .noise on the receiver held static, puts
gaussian current sources of that size on the loop's nodes, and compares two
warm runs at 10 fC from the same balance, one with the sources and one
without.

The static case opens the loop. A source holds ``reset`` low, so the
precharge is on and the reset NMOS is off, and another holds ``vauto`` at the
balance that the bench first finds from held runs (``Warm.balance``). A DC
sweep on the macro finds INV1's trip point Vm, and ``in`` is held there
through a noiseless 100 kOhm resistor (``noisy=0``) from a source at Vm,
while a DC sink takes the precharge current that a first operating point
with ``in`` at Vm gives, so that the resistor carries none. The photodiode's
10 fF and the extracted wiring stay on ``in``. The .noise run gives the
output noise at ``in`` and an AC run the impedance there, and their ratio is
the current noise. Nearly all of it comes from the precharge source (73 % to
89 % of the power) and its switch. Each later node, ``n1``, ``reset``,
``out_b`` and ``out``, is held the same way. A source holds the input of the
inverter that drives it at that inverter's trip point, and a second one
holds the node that it drives, so that only the node's own devices add
noise. Without the second source the next inverter's gain multiplies its
gate-drain capacitance onto the node, and at tt the pole of ``n1`` fell from
457 MHz to 18 MHz in a trial run.

Every node gets a source ``trrandom(2 TS 0 s 0)``, a held gaussian sequence
whose one-sided density at low frequency is 2 s\ :sup:`2` TS, so s is the
node's white current noise over the root of 2 TS. We use trrandom because it
draws from ngspice's seeded generator and so repeats from run to run, while
trnoise does not. TS divides the 500 ps period and is at most a tenth of the
time constant of the pole at ``in``, which gives 100 ps or 125 ps.

The static case is also run as a transient with the source on ``in`` alone,
over 2000 steps of TS after 100 steps of settling. Its rms on ``in`` must
lie within 20 % of the white part of .noise, integrated over the band that
such a record can show, from 1/(2000 TS) to 1/(2 TS). The source is white,
so that is the figure it must reproduce, and the bench fails at any corner
where it misses. The flicker part, which the sources leave out, adds 9 % to
14 % to the rms over the same band (at tt 1.80 mV against 1.60 mV).

The quiet twin carries the same sources scaled down by 1000, because the
sources' breakpoints alone move the edges. Both twins start from the
balance, hold ``vauto`` for the preset periods and count 100 periods from
``warm.window_start()``. The quiet twin is run by ``Warm.settled_free``,
as the charge bench's steps are, so when more than 0.5 ps is still to come
it runs again from the preset that the warm start's correction points to,
at most twice, and the noisy twin starts from the last preset too.
The added jitter is the rms of the edge-by-edge difference of the two delay
sequences. The bench also prints the quiet twin's own rms about its mean
delay as ``jitter_floor_ps``, which is what a single run without a twin
would report as jitter (design review R4), and ``python -m
potlock.benches.held jitter_floor`` holds it below 0.2 ps at every corner
after sign-off. The quiet twin then runs on past the window, a 10 mV step with a
20 ps rise comes on vdd 50 ps after a pulse, and the supply sensitivity is
the mean delay over 8 periods from the second period after the step less
the mean over the 8 periods before it, per mV. Edges after the step are
taken at half the new supply.

Which nodes get a full source follows from each node's share of an
estimate, its white noise voltage on its own impedance over the mean slope
of its edge in the quiet twin, taken at the trip point of the inverter that
it drives (``out`` at half the supply). A node is left quiet below 0.1 % of
the summed variance. The estimates are rough, so the floor is low, and every
node got a full source at every corner. At tt they put 43 % on ``out``, 27 %
on ``out_b``, 20 % on ``reset`` and 5 % each on ``n1`` and ``in``, while trial
twins at tt with one full source at a time, on an earlier version of the
bench's decks, gave 0.093 ps for ``in``, 0.054 ps for ``n1``, 0.102 ps
for ``reset``, 0.079 ps for ``out_b`` and 0.070 ps for ``out``. At ss and
1.14 V the estimate for ``in`` was 0.5 % of the sum, but its source alone
added 0.19 ps of the 0.31 ps.

Results at the committed codes, from the ``signoff run`` of the CI run of
commit 4837493 on a clean clone, each corner's bench at signoff's nominal
seed. The supply noise columns give the rms noise on vdd that would use up
each row together with the added jitter, as the root of the row squared less
the jitter squared, over the sensitivity.

.. list-table::
   :header-rows: 1

   * - Corner
     - White noise at in (pA/rtHz)
     - Pole at in (MHz)
     - Static rms, transient against .noise (mV)
     - TS (ps)
     - Added jitter (ps)
     - Jitter floor (ps)
     - Supply sensitivity (ps/mV)
     - Supply noise for 3 ps (mV rms)
     - Supply noise for 1 ps (mV rms)
     - CPU (s)
   * - tt
     - 2.27
     - 128
     - 1.62 against 1.60
     - 100
     - 0.18
     - 0.014
     - -0.55
     - 5.4
     - 1.8
     - 131
   * - ss_1v14
     - 2.47
     - 145
     - 1.73 against 1.71
     - 100
     - 0.31
     - 0.054
     - -0.89
     - 3.3
     - 1.1
     - 153
   * - ss_1v26
     - 2.33
     - 127
     - 1.65 against 1.64
     - 125
     - 0.21
     - 0.025
     - -0.59
     - 5.1
     - 1.7
     - 153
   * - ff_1v14
     - 2.13
     - 124
     - 1.55 against 1.53
     - 125
     - 0.19
     - 0.009
     - -0.49
     - 6.1
     - 2.0
     - 143
   * - ff_1v26
     - 1.81
     - 106
     - 1.42 against 1.40
     - 125
     - 0.16
     - 0.006
     - -0.34
     - 8.8
     - 2.9
     - 137

The added jitter passes the 3 ps row and the 1 ps stretch row at every
corner with a wide margin, and the static check lay within 5 % at every
corner. Supply noise is the larger hazard. A few millivolts of noise on vdd,
slow against the period and fast against the duty loop, would use up the
stretch row. The preview's -6.8 ps for a 10 mV step at tt compares with
-5.5 ps here, where ``vauto`` has settled higher.

Inside signoff the header sets the seed, and two runs of ``signoff sim
signoff/clock_receiver.toml jitter --corner tt`` printed the same figures,
0.1776 ps and -0.5528 ps/mV, with identical logs apart from the run times.
At design time the kit's header carries no seed, and ngspice then seeds its
generator from the clock, so three early design-time runs at tt gave
0.166 ps, 0.177 ps and 0.201 ps. Our design-time header now stands in for
signoff's nominal one and sets seed 1, and two design-time runs at tt after
that change both gave 0.1776 ps and -0.5528 ps/mV, the figures of the signoff
runs, with a jitter floor of 0.0142 ps, the quiet twin's own rms over its
100 periods.

The step was checked on the decks of that signoff run, with its seed. Run
again with a 1 ps printing step, the twins gave 0.1761 ps against 0.1776 ps,
edge by edge within 0.003 ps rms, though the delay itself moved by 0.6 ps.
With TS four times finer, 25 ps with s twice as large, they gave 0.190 ps
at the 1 ps printing step, which is as close as other draws of the sequence
come, but 0.481 ps at the 10 ps printing step. A breakpoint at
every noise step cuts ngspice's internal step, so the bench refuses a TS
shorter than five printing steps. Design-time runs with ``--step-ps 1`` and
with ``--step-ps 1 --finer 4`` at tt gave 0.155 ps and 0.209 ps.

``python -m potlock.benches.jitter --hand-check --corner tt``, run by ``make
test``, checks one figure against a hand calculation. It runs the twins with the source on
``in`` alone and compares their added jitter with the source's white noise
voltage on the node's own impedance, the static impedance with the holding
resistor taken out since the receiver has none, over the slope of v(in) at
Vm in the quiet twin. At tt that is 2.18 mV over 23.2 mV/ps, 0.094 ps. The
rms of 100 edge differences scatters by about 10 % from seed to seed. Three
unseeded runs over 100 periods gave ratios of 0.922, 0.947 and 0.962, but
with seed 1 the ratio was 0.784, just outside the 20 % that the check
allows. So the hand check counts 400 periods, where seed 1 gave 0.0859 ps,
a ratio of 0.916, in 300 s of one core on a busy machine. The command exits
non-zero on a miss. With the static impedance as held, 1.65 mV, the hand
figure would be 0.071 ps. The hand model holds at tt, but at the two other
corners we tried it missed, by 21 % at ff and 1.26 V and by a factor of 4.8
at ss and 1.14 V. There ``in`` sits 240 mV below Vm when the pulse arrives,
and the delay follows the level that ``in`` reaches after the pulse rather
than the moment it crosses Vm. A seeded trial there gave 0.105 ps per mV of
v(in) at the pulse's start, against 0.018 ps/mV from the slope at Vm. This
stands in ``signoff/pending``.

A whole bench call takes 120 s to 130 s of one core at a 10 ps step, about
20 s to 25 s for the balance, 13 s for the five .noise decks, 24 s for the
static check and 30 s to 40 s for each twin. A quiet twin that must run
again adds 30 s to 40 s. At ss and 1.14 V the quiet twin had 0.485 ps still
to settle, close to the 0.5 ps bound.

Delay bench
-----------

The delay bench (``potlock/benches/delay.py``) measures one mismatch sample
a call for the row delay_spread. signoff runs it 40 times at tt, each sample
with its own seed and the kit's mismatch sections, and once more without
mismatch for our own stretch row delay_nominal. Each call runs the receiver
at the committed code under 10 fC pulses and works as the charge bench's
first step does.

1. The sample finds its own balance from held runs of ``vauto``, starting
   15 mV either side of the settled ``vauto`` that ``design/codes.json``
   records for the corner, and an AC point gives the capacitance on
   ``vauto`` there.
2. A free run from that preset is counted over 64 periods from 13 ns.
   When more than 0.5 ps of delay is still to settle, the run is repeated
   from a corrected preset, at most three times, and a sample still
   outside the bound fails with no figure.
3. A DC sweep of ``in`` on the same macro, with ``vauto`` held at the
   balance, gives INV1's trip point Vm. That deck holds the same devices
   in the same order as the transient decks, so each device draws the same
   mismatch. On the header of the third sample of a design-time ``signoff
   sim ... delay --samples 4`` with the bench of commit 61b2d71, two
   operating-point decks with different sources gave the same node
   voltages to seven digits.

The bench prints ``pulse_to_edge_ps``, the mean delay from pulse peak to the
rising edge of ``out`` less the corner's settled delay, and beside it the raw
delay, the settled ``vauto``, the delay still to settle, Vm and
``trip_margin_mv``, the mean of Vm less v(in) at the pulses' starts. It sets
no as_printed, so signoff holds both ends of the samples, the mean less and
plus three sigma, within 15 ps of the nominal (design review U1).

The nominal is the settled delay that ``python -m potlock.benches.settled``
recorded from a 900 ns cold start, 230.04 ps at tt. After each sign-off run
``python -m potlock.benches.spread`` holds the bench's run without mismatch
within 0.5 ps of it, fails when a sample or that run printed another code
than the committed one, and prints the samples' mean offset and sigma apart.

Results from the ``signoff run`` of the CI run of commit 94f7fd5, on the
extracted netlist at tt. The CI run of commit 61b2d71 gave the same figures
to the last digit.


.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - run without mismatch
     - 229.93 ps, -0.109 ps from the nominal
   * - mean offset of the 40 samples
     - -1.00 ps
   * - sigma
     - 8.62 ps
   * - mean less and plus three sigma
     - -26.84 ps and +24.85 ps, against 15 ps
   * - balances of the samples
     - 0.438 V to 0.681 V, nominal 0.563 V
   * - correlation of the offset with Vm less v(in) at the pulse
     - 0.867
   * - correlation of the offset with the settled ``vauto``
     - 0.850
   * - correlation of the offset with Vm alone
     - 0.123

The row misses and stands in ``signoff/pending``. "Delay mismatch"
(``doc/mismatch.rst``) names the devices behind the spread.

Each sample's balance took two to five held runs, since a sample's balance
lies up to 126 mV from the nominal one. 38 samples settled within the bound
in one free run and two needed a second. The worst seed, 30, left 0.43 ps
still to settle. The free run's length is fixed in periods, and no seed
needed the third run. The 40 samples took 1390 s of wall time in all on two
cores shared with the other benches ("Run time").

``python -m potlock.benches.delay_check``, run by ``make`` after sign-off,
runs the first sample again with its own header, once at a 2 ps step and
once with every settle four times longer, and holds both within 1 ps of the
sample's figure. A rising edge taken for a falling one would move the delay
by about 250 ps, and a factor of 2 by over 100 ps. In the CI run of commit
94f7fd5 the first sample's 228.11 ps compared with 227.53 ps at the 2 ps
step (-0.58 ps) and 227.91 ps from the longer run (-0.20 ps).
