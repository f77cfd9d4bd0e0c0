Design review
=============

This is the project's table of the faults found in "Design review of the
plan", restated in our own words. The plan, "Potlock architecture", was
examined once before any design work by reviewers who were given only the
requirements and the plan. They worked concrete cases with hand calculations
and short schematic runs of stand-in receivers at the plan's scale (27 degC,
one thread, 5 fC pulses unless stated). Thirteen faults were found. Three of
them had one cause, the pump sources, and are merged into R3, which leaves
eleven.

The numbers in the Failing case column are the review's, and they come from
those stand-ins and hand calculations, not from the sized receiver. Each fix
is now part of the plan, in the section on the part it changes. The last
column names the test or run that will show the case on the sized receiver.
Most of those do not exist yet, and a row stays open until everything in its
last column exists and passes.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 16 28 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. Sizing the ring to free-run just below 2 GHz at tt loses lock at
       the fast corner.
     - A stand-in that free-ran at 1.86 GHz at tt ran at 2.79 GHz dark at ff
       and 1.26 V, and at 2.36 GHz under the pulses. It gave 76 edges in a
       64-pulse window while the duty loop saw nothing to correct.
     - High
     - The sizing holds two lock margins instead of a frequency target. At
       ff and 1.26 V ``in`` is at least 60 mV below Vm when the pulse
       arrives, and at ss and 1.14 V ``reset`` falls at least 100 ps before
       the next pulse. ``vauto`` tunes the precharge as well (Potlock
       architecture, "Lock margins").
     - Not built yet. The runs at both extreme corners come with the lock
       bench on the schematic and with the full sign-off run on the extracted
       netlist. The comparison of the predicted margins with one run at each
       extreme corner comes with the equation model and sizing.
   * - R2. At the slow corner the pulse lands inside the reset phase, and the
       duty loop accepts skip and divide-by-two states.
     - In a stand-in at ss and 1.14 V, ``reset`` fell 9 ps to 20 ps after
       each pulse. The delay crept from 351 ps to 388 ps and lock was lost at
       125 ns, with 37 edges for 64 pulses. With a quarter-width precharge the
       stand-in settled at divide-by-two.
     - High
     - The slow-corner margin of R1 keeps the pulse out of the reset phase. A
       state with N pulses per output period balances the same charge, so a
       harmonic test must show the return to the fundamental. A frequency term
       is added to the loop only if those states persist.
     - Not built yet. Comes with the harmonic test at ss and 1.14 V, which
       drives 1.0 GHz for 20 ns and then 2.0 GHz, with ``vauto`` preset
       50 mV above and then below its locked value.
   * - R3. Pump sources with their gates on the rails start too slowly, set
       the wrong duty and leave ``in`` above vdd.
     - A 0.15/5 um PMOS source gave 0.8 uA to 1.4 uA, so at ss and 1.14 V
       ``vauto`` reached 0.8 V only at 133 ns to 173 ns, and one stand-in had
       not started by 190 ns. The NMOS, 3 to 5 times stronger, set a duty of
       75 % to 85 % and allowed a skip state (11 edges for 40 pulses at 92 %).
       During the stuck start ``in`` rose to 2.07 V to 2.19 V.
     - High. Three reviewers found parts of it.
     - Both pump sources are mirrored from one bias reference in the block,
       and the PMOS is sized to end the ramp within 75 ns at ss and 1.14 V
       with every capacitance on ``vauto`` counted. The lock bench holds
       ``in_peak_v`` to 1.5 V. The pump switches are driven by ``out_b``,
       because a pump switched by ``out`` reverses the loop's sense.
     - The ``out_b`` part only. ``tests/test_netlist.py`` checks that
       ``out_b`` gates both pump switches and is the output of the third
       inverter in the top cell. Not built yet for the rest. The pump DC
       bench (ratio within 10 % over ``vauto`` from 0.3 V to 0.9 V at every
       corner) and the ramp-time deck (tool within 20 %) come with the
       equation model and sizing. ``lock_time_ns`` below 75 ns at ss and
       1.14 V and ``in_peak_v`` come with the lock bench.
   * - R4. The jitter figure and the phase spread count the auto-lock's
       settling drift as jitter.
     - A stand-in at ss and 1.14 V with no noise source at all read 8.3 ps
       rms and a 30.7 ps spread over 100 edges. While ``vauto`` settles, the
       delay follows it at up to 2.3 ps per mV.
     - Medium
     - Since trnoise does not repeat between runs, the jitter bench runs a
       noisy and a noiseless twin from the same settled warm start. The added
       jitter is the rms of their edge-by-edge difference, counted once the
       noiseless delay moves less than 0.02 ps a cycle.
     - Not built yet. Comes with the jitter bench. Its noiseless pair must
       read below 0.2 ps at tt and at ss and 1.14 V, and a trnoise source of
       known size on ``in`` must give v_n / slope within 20 %.
   * - R5. The free-running frequency had no defined ``vauto``.
     - At tt one stand-in read 1.15 GHz with ``vauto`` held at its locked
       value and 1.49 GHz with the dark loop closed. The choice of bench alone
       moved the figure by 30 %.
     - Medium
     - The free-running frequency is taken with no light, the pump
       disconnected and ``vauto`` held at the locked value that the sizing
       predicts for that corner and code. The sizing view records that value
       beside the predicted code.
     - Not built yet. Comes with the equation model and sizing, as part of
       the tool-accuracy test, which reads ``vauto`` from the view.
   * - R6. A sign flip in the slope equation could not fail the tool-accuracy
       test.
     - On a dark crossing P is 0, so the flipped equation gives the same
       slope. In a hand-worked lit crossing (Ip = 20 uA, R P = 300 uA) a
       magnitude comparison missed by only 12.5 %. A signed one missed by
       187 % and still passed, because every miss above 20 % was to be listed
       rather than fail CI.
     - High
     - The slope is compared signed at a lit crossing as well as a dark one.
       The accepted misses are a committed list, and any other miss fails.
       The model is judged against the committed sizing view, so a patched
       copy is never re-sized.
     - Not built yet. Comes with the equation model and sizing, as the
       tool-accuracy test with its committed list of accepted misses and the
       planted slope-sign fault. Its unit tests will check that an unlisted
       21 % miss fails and a listed one passes.
   * - R7. The quarter-width precharge fault may not be caught, and planting
       it in the sizing could never reach the layout.
     - In an idealised model of the duty loop both lock conditions ease as
       the precharge current falls. In that model at ss and 1.14 V with a
       200 ps loop delay, the full precharge failed and the quarter one
       locked. Stand-in runs at ss and 1.14 V point the other way, with 32 of
       64 edges from a 0.5 um precharge and 54 from a 2 um one.
     - High
     - The fault is planted in the committed sizing view after sizing and
       keeps the committed code, so nothing is re-chosen around it. The lock
       bench runs at the specification's 10 fC, never at a charge picked to
       catch a fault. If the design holds lock with the fault, it stays in
       the pending list with that analysis.
     - Not built yet. Comes with the quarter-width precharge fault, run on
       the schematic at all five corners as soon as the lock bench exists,
       and then as a fault entry. The review named three corners (ss 1.14 V,
       tt and ff 1.26 V), and we follow the plan's five.
   * - R8. Counters that stop on their own 64th pulse read 1 on a perfect
       lock.
     - In the stand-ins the output edge of the 64th pulse came 90 ps to
       180 ps after it, once the counters had stopped. The edge of the pulse
       before the window came before they started.
     - Medium
     - Both trains are counted over the same window of exactly 64 input
       periods, with the window's ends away from pulses and output edges.
       Otherwise each output edge is paired with the pulse before it.
     - Not built yet. Comes with the lock bench, as three synthetic traces in
       ``tests/cases``. A locked train with 150 ps delay must give 0, the same
       train with one edge removed must give 1, and a 1.97 GHz train must
       fail the phase spread.
   * - R9. A duty loop on the DAC alone cancels the DAC code, so the extreme
       corners cannot be trimmed.
     - With ``vauto`` on the DAC only, a 4 times stronger DAC in a stand-in
       just moved ``vauto`` from 0.846 V to 0.673 V. The ring stayed unlocked
       at ss and 1.14 V, and at ff and 1.26 V the dark ring ran at 2.58 GHz at
       any code.
     - High
     - ``vauto`` drives the precharge source as well as the DAC, as in the
       thesis (figures 4-13 and 4-15), so the code sets the ratio of the two
       branches at the balance point. The model carries the balance
       In T_high = Ip T_low + Q and both margins, and predicts the code and
       ``vauto`` for each corner.
     - Not built yet. The runs at both extreme corners at the predicted code
       come with the lock bench and the charge bench. The comparison with the
       predicted margins, within 20 %, comes with the equation model and
       sizing.
   * - R10. The sign-off run did not fit the plan's 40 minutes on 2 cores.
     - The review's estimate for the run as first planned came to 98 to 123
       CPU minutes, or 49 to 62 minutes on 2 cores before DRC, LVS and
       extraction. It was driven by cold-start charge steps, a three-code
       search on each failing step and on the quarter-width fault, and a cold
       jitter bench at a 1 ps trnoise step, for which the review gives a
       measured slowdown of 3.8 times.
     - High
     - The charge, jitter and delay benches start warm, since the lock bench
       shows cold-start lock. The charge bench steps down in one run and keeps
       its code, only one neighbour code is tried, and the trnoise step comes
       from the .noise bandwidth. The budget table lists every run (Potlock
       architecture, "Budgets").
     - Open. CI runs one whole ``signoff run``, timed on two cores, with DRC,
       LVS and extraction of five cells (inverter, precharge, dac_unit,
       dac_dummy, reset_stack) and two layout faults. It runs no bench yet,
       so it times only the layout part. Not built yet for the benches,
       which come with the full sign-off run, timed against the budget table
       and held below 40 minutes.
   * - R11. Unequal pump currents squeeze the window in which ``reset`` is
       low.
     - With the first planned pumps the settled duty is 75 % to 85 %, which
       leaves ``reset`` low for only 75 ps to 125 ps. That is shorter than the
       139 ps through INV1 and INV2 at tt, and it misses the stretch duty row
       by 20 to 30 points.
     - Medium
     - The mirrored pumps of R3 set the duty by geometry, and the model uses
       the duty target that the pump ratio really gives.
     - Not built yet. ``duty_percent`` at every corner comes with the lock
       bench. The unit test of the predicted duty against a DC run of the two
       pump sources comes with the equation model and sizing.

Budgets that close
------------------

The review also recomputed four budgets, and all four close with
room. INV1's crowbar current is 22 uA per um of NMOS width at tt and 50 uA
per um at ff and 1.26 V, against the 1 mA supply limit. The 200 fF of gate
capacitance takes about 16 um2 of the 2500 um2 area limit. For the delay
spread, the mismatch of 3.9 mV um for NMOS and 2.2 mV um for PMOS is small
against a crossing slope of 20 mV/ps or more, and for jitter, about 0.56 mV
of kT/C noise on 13 fF is small against the same slope.

These are hand figures on the plan's numbers. On the sized receiver the
supply current, delay spread and jitter rows come from the full sign-off run
with benches, which is not built yet. The area row comes from the layout
of the top cell, which is not drawn yet.
