Harmonic test
=============

The duty loop of the receiver balances the charge on ``vauto`` and nothing
else. A state with one output edge for every two pulses balances it just as
well as lock does, so nothing in the loop pulls the receiver back to the
fundamental. The harmonic test starts the receiver in such a state on
purpose and checks that it leaves it and locks.

The test
--------

Each run is the lock bench's deck with two changes. A testbench switch from
``vdd`` to the inner net ``reset`` closes 200 ps before every second pulse of
the first 10 periods and opens 150 ps after it. Those five pulses land while
the reset branch is on and make no crossing of their own, which is what a
divide-by-two state looks like. ``vauto`` starts 50 mV above or 50 mV below
the corner's value in ``design/codes.json`` instead of at 0 V. After the last
held pulse the switch stays open, and the lock bench's two counters judge the
same window of 64 periods from 150 ns.

A run passes when ``count_difference`` is 0 and ``phase_spread_ps`` is within
the 25 ps of the lock_phase row. The count alone is not enough, because a ring
that slips against the pulses can give equal counts, as the results below
show. A run whose ``out`` rises 10 times or more in the first 10 periods had
no pulse skipped, so it tests nothing and fails as well.

One waveform shows the seed working, tt at 10 fC with ``vauto`` preset
above. In the first 10 periods ``out`` rose at 0.14, 1.21, 2.21, 3.20 and
4.20 ns, once for every two pulses. ``in`` stood at 0.04 V to 0.06 V when the
held pulses arrived, and they lifted it only to about 0.33 V, far below the
trip point of 0.60 V. Once the switch had opened, ``out`` rose at 5.20 ns and
5.70 ns, once a period.

Running it
----------

``python -m potlock.benches.harmonic`` runs the five corners at 10 fC and
5 fC with both presets, 20 runs of one thread each and at most four at a
time. It simulates the schematic netlist ``build/spice/clock_receiver.spice``,
which ``make build`` writes, and exits non-zero when a run fails. It is a
design-time test and does not run in CI. A run takes 55 s to 95 s, depending
on what else the machine runs, and the whole test 6 to 7 minutes.

Results
-------

These results come from ``python -m potlock.benches.harmonic`` on the
committed codes that the lock search wrote into ``design/codes.json``, with
the schematic of the sizing view of commit 15a963f. The presets lie 50 mV
either side of the ``vauto`` that the search measured at each code on the
extracted netlist. The column of out edges counts the rising edges of ``out``
in the first 10 periods, while the switch is active.

=======  ===========  ================  ====  ================  ===============  ===========================  =======  ======
corner   charge (fC)  vauto preset      code  count_difference  phase_spread_ps  out edges, first 10 periods  run (s)  result
=======  ===========  ================  ====  ================  ===============  ===========================  =======  ======
tt       10           above (0.5381 V)  13    0                 0.51             4                            77       locked
tt       10           below (0.4381 V)  13    0                 0.88             4                            80       locked
tt       5            above (0.5381 V)  13    0                 0.03             4                            82       locked
tt       5            below (0.4381 V)  13    0                 0.74             4                            80       locked
ss_1v14  10           above (0.3526 V)  63    0                 0.91             5                            79       locked
ss_1v14  10           below (0.2526 V)  63    0                 0.12             4                            81       locked
ss_1v14  5            above (0.3526 V)  63    0                 2.24             5                            76       locked
ss_1v14  5            below (0.2526 V)  63    0                 0.35             4                            78       locked
ss_1v26  10           above (0.5167 V)  15    0                 0.49             4                            74       locked
ss_1v26  10           below (0.4167 V)  15    0                 0.93             4                            73       locked
ss_1v26  5            above (0.5167 V)  15    0                 0.21             4                            77       locked
ss_1v26  5            below (0.4167 V)  15    0                 0.58             4                            78       locked
ff_1v14  10           above (0.5729 V)  11    0                 0.52             4                            73       locked
ff_1v14  10           below (0.4729 V)  11    0                 0.82             4                            70       locked
ff_1v14  5            above (0.5729 V)  11    0                 0.13             4                            68       locked
ff_1v14  5            below (0.4729 V)  11    0                 0.93             4                            69       locked
ff_1v26  10           above (0.8172 V)  7     0                 0.14             5                            70       locked
ff_1v26  10           below (0.7172 V)  7     0                 0.21             4                            73       locked
ff_1v26  5            above (0.8172 V)  7     0                 0.33             6                            57       locked
ff_1v26  5            below (0.7172 V)  7     0                 0.03             5                            58       locked
=======  ===========  ================  ====  ================  ===============  ===========================  =======  ======

Every run left the divide-by-two state and locked, at 10 fC and at 5 fC,
with a spread below 2.3 ps. The schematic therefore needs no fallback against
that state at the committed codes.

An earlier run at the sizing's predicted codes, before the lock search, gave
the same result at 10 fC. At 5 fC it failed at ff and 1.26 V and code 9. The
counts were equal there, but the pulse-to-edge delay fell by about 10 ps a
period and wrapped round the whole period, with spreads of 497 ps and 483 ps.
The ring slipped against the pulses from a cold start as well, so that was a
ring too fast for 5 fC to hold back, not a divide-by-two state. The search
moved that corner to code 7.
