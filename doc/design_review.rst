Design review
=============

This is the project's table of the faults found in "Design review of the
plan", restated in our own words, together with the faults found later in the
plan's second review and in the review of our change to the third stage's
tuning. The plan, "Potlock architecture", was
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
     - Partly. The sizing holds both margins at 10 fC
       (``potlock.sizing.check_corner``, tested just past each limit). The
       tool-accuracy test (``python -m potlock.accuracy``) compares the
       predicted margins with one schematic lock run at each extreme corner
       and at tt, within 20 %. The lock bench (``potlock/benches/lock.py``)
       prints both margins at every corner on the extracted netlist. The
       reset margin holds at ss and 1.14 V, but ``in`` lies above Vm at the
       pulse's start at most corners, so the ring reaches Vm first and the
       pulse holds it back ("Benches"). That stays open in
       ``signoff/pending``.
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
     - Done. The harmonic test (``python -m potlock.benches.harmonic``,
       "Harmonic test") seeds a divide-by-two state with a testbench switch,
       as S14 asks, at all five corners at 10 fC and 5 fC. Every corner
       leaves it at 10 fC. At 5 fC ff and 1.26 V does not lock from any
       start, which is a charge limit, not a divide-by-two state.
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
     - Partly, and two parts fail. ``tests/test_netlist.py`` checks that
       ``out_b`` gates both pump switches. The pump's DC bench and ramp deck
       are ``python -m potlock.pumpcheck``. The ramp deck agrees with the
       model within 20 % at every corner. The pump ratio misses 10 % at every
       corner near ``vauto`` = 0.9 V, through the NMOS source's output
       conductance, and these misses are listed in
       ``design/accepted_misses.toml`` and ``signoff/pending``. The stuck
       start is gone, because the DAC now draws its mirrored current from the
       first cycle (see T2), but the peak of ``in`` at cold start is still
       above 1.5 V and stays open. ``lock_time_ns`` comes with the lock
       bench.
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
     - Done. The jitter bench (``python -m potlock.benches.jitter``,
       "Benches") runs the twins from one balance, with trrandom sources in
       place of trnoise so that a run repeats, and counts 100 periods once
       less than 0.5 ps is still to settle. It prints the quiet twin's own
       rms as ``jitter_floor_ps``, which ``python -m potlock.benches.held
       jitter_floor`` holds below 0.2 ps at every corner after sign-off.
       ``make jitter-hand-check`` puts a source of known size on ``in`` at tt
       and holds the added jitter within 20 % of v_n over the slope. At ss and
       1.14 V and at ff and 1.26 V that hand figure misses, because there the
       pulse lands well below Vm and the delay follows the level that ``in``
       reaches rather than its slope at Vm, so the check runs at tt only.
   * - R5. The free-running frequency had no defined ``vauto``.
     - At tt one stand-in read 1.15 GHz with ``vauto`` held at its locked
       value and 1.49 GHz with the dark loop closed. The choice of bench alone
       moved the figure by 30 %.
     - Medium
     - The free-running frequency is taken with no light, the pump
       disconnected and ``vauto`` held at the locked value that the sizing
       predicts for that corner and code. The sizing view records that value
       beside the predicted code.
     - Done. The sizing view records the predicted locked ``vauto`` beside
       each corner's code, and the tool-accuracy test holds ``vauto`` at that
       value by a source on the flattened node for its dark runs.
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
     - Done. The tool-accuracy test compares the slope signed at a dark and
       at a lit crossing against the committed view, with its accepted misses
       in ``design/accepted_misses.toml``. ``tests/test_model.py`` checks that
       an unlisted 21 % miss fails, a listed one passes and a stale entry
       fails. The planted fault ``tests/faults/slope_sign_flip.patch`` is a
       ``[[fault]]`` of the sign-off run, whose command is the test.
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
     - Built, not caught. ``tests/faults/precharge_quarter_width.patch``
       is a fault entry on spec:lock_2ghz. With the committed codes the
       receiver still locks at all five corners on the extracted netlist,
       because the pump lowers ``vauto`` until the narrow precharge carries
       the current it needs. The fault stands in ``signoff/pending`` with
       that analysis ("Benches").
   * - R8. Counters that stop on their own 64th pulse read 1 on a perfect
       lock.
     - In the stand-ins the output edge of the 64th pulse came 90 ps to
       180 ps after it, once the counters had stopped. The edge of the pulse
       before the window came before they started.
     - Medium
     - Both trains are counted over the same window of exactly 64 input
       periods, with the window's ends away from pulses and output edges.
       Otherwise each output edge is paired with the pulse before it.
     - Done. ``potlock/benches/counters.py`` counts over one window of 64
       periods whose ends keep 25 ps from every pulse and edge, and pairs each
       edge with the pulse before it. ``tests/test_counters.py`` runs it on
       synthetic traces in ``tests/cases``: the locked train gives 0, one
       edge removed gives 1, and the 1.97 GHz train gives a spread of 492 ps.
   * - R9. A duty loop on the DAC alone cancels the DAC code, so the extreme
       corners cannot be trimmed.
     - With ``vauto`` on the DAC only, a 4 times stronger DAC in a stand-in
       just moved ``vauto`` from 0.846 V to 0.673 V. The ring stayed unlocked
       at ss and 1.14 V, and at ff and 1.26 V the dark ring ran at 2.58 GHz at
       any code.
     - High
     - The plan let ``vauto`` drive the precharge source as well as the DAC.
       We went further and took ``vauto`` off the DAC: its units now mirror
       the reference on ``nbias``, so the code sets the reset branch's current
       directly and the loop acts on the precharge alone ("Tuning of the third
       stage"). The model carries the balance and both margins and predicts
       the code and ``vauto`` for each corner.
     - Partly. The committed view places the five corners at codes 9 to 47,
       and the period-model sweep shows the code moving the dark ring at
       every corner. The margins are compared with schematic lock runs by the
       tool-accuracy test. The lock and charge benches are not built yet.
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
     - Partly. CI runs one whole ``signoff run`` with the lock bench at five
       corners and six faults, timed on two cores: 1002 s for sign-off and
       about 39 minutes for the whole CI ("Run time"). A lock run on the
       extracted netlist takes 48 s to 52 s on one thread. From those figures
       the whole specification projects to about 30 minutes of sign-off and
       52 minutes of CI on two cores, with the jitter bench the largest item.
       The charge, jitter and delay benches are not built yet.
   * - R11. Unequal pump currents squeeze the window in which ``reset`` is
       low.
     - With the first planned pumps the settled duty is 75 % to 85 %, which
       leaves ``reset`` low for only 75 ps to 125 ps. That is shorter than the
       139 ps through INV1 and INV2 at tt, and it misses the stretch duty row
       by 20 to 30 points.
     - Medium
     - The mirrored pumps of R3 set the duty by geometry, and the model uses
       the duty target that the pump ratio really gives.
     - Partly. ``python -m potlock.pumpcheck`` compares the predicted duty
       with a DC run of the two pump sources at every corner, within 2
       points. ``duty_percent`` at every corner comes with the lock bench.

Second review
-------------

A second reading of the plan found fourteen more faults, S1 to S14. The
plan carries each fix. The first three are also the three cases of the issue
"Cases from a second review of the plan": one code per corner (S1), a
fallback that counted edges the block cannot see (S2), and margins that
cannot be held at the charge bench's lowest steps (S3).

.. list-table::
   :header-rows: 1
   :widths: 16 28 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1. Each bench could move to its own code.
     - At ss and 1.14 V the lock bench could pass at a neighbour of the
       predicted code while the warm benches passed at the predicted one, so
       every row passed and no single code met them all.
     - High
     - One committed code per corner in ``design/codes.json``, which the
       sizing never writes. Every bench runs at exactly that code.
     - Partly. The lock and free-running benches read their corner's code
       and ``vauto`` from ``design/codes.json``, which the lock search writes,
       and the lock bench prints the code it used. After ``signoff run``,
       ``python -m potlock.benches.held code`` fails when a corner's printed
       code differs from the committed one, and ``tests/test_lock_bench.py``
       tests the choice of code. The warm benches are not built yet.
   * - S2. A divide-by-two fallback counted edges that the block cannot see.
     - In a divide-by-two state every second pulse makes no crossing, so a
       counter on ``n1``, ``reset`` or ``out`` sees nothing missing.
     - Medium
     - A fallback, if the harmonic test shows one is needed, uses internal
       nets only and is proved on the schematic before layout.
     - No fallback is needed so far. The harmonic test
       (``python -m potlock.benches.harmonic``, "Harmonic test") saw every
       corner leave a seeded divide-by-two state at 10 fC on the schematic.
   * - S3. The margins cannot be held at the charge bench's lowest charge.
     - At 1.25 fC on 13 fF the first margin is at most 48 mV with no
       precharge, and a longer delay at ff breaks the second margin at ss.
     - High
     - Both margins are held at 10 fC only. The lower steps are
       characterisation.
     - Done in the sizing, which holds the margins at 10 fC and prints the
       first margin at 5, 2.5 and 1.25 fC where the model finds lock. At the
       committed codes it finds no lock at 5 fC or below, as its least charge
       is 7.0 fC to 8.9 fC.
   * - S4. A delay-line fallback cannot tell divide-by-two from lock over the
       corners.
     - The loop's delays spread 1.9 times from ff 1.26 V to ss 1.14 V, while
       a divide-by-two phase is only twice the locked one.
     - High
     - The fallback, if needed, takes its timing from the pulses.
     - No fallback is needed so far, for the reason given under S2.
   * - S5. A committed code in the sizing view cannot survive a fresh sizing.
     - A search that moves a corner's code breaks the fresh-view test, and
       the warm benches would preset the wrong ``vauto``.
     - Medium
     - Codes live in ``design/codes.json``. The fresh-view test covers only
       what the sizing computes.
     - Partly. ``tests/test_sizing.py`` holds the committed view equal to a
       fresh sizing run and the codes file equal to the prediction until a
       search has run. The warm benches start from the settled ``vauto``
       that ``design/codes.json`` records beside each code, never from the
       sizing view.
   * - S6. The charge row rested on a 10 fC step that was never counted.
     - A warm bench counting only 5, 2.5 and 1.25 fC could see no locked
       step.
     - Medium
     - 10 fC is counted first, and nothing is printed when it does not lock.
     - Done. The charge bench counts 10 fC first and fails the call when it
       cannot be judged, tested in ``tests/test_charge.py``
       (``test_nothing_printed_when_10_fc_fails`` and the cases after it).
   * - S7. Nets must cross the guard ring, and the check ignored crossings.
     - ``n1``, ``reset``, ``vauto``, ``tail`` and ``vdd`` cross a ring
       around INV1, the precharge and the reset device.
     - Low
     - A ``front_end`` cell inside the ring, the named nets on Metal2 or
       above, and a check that fails on any other net over the ring.
     - Built. ``front_end`` holds INV1, the precharge and the reset NMOS in
       one ring, and ``n1``, ``reset``, ``vauto`` and ``vdd`` leave it on
       Metal2, ``tail`` on Metal3. The guard-ring check
       (``python -m potlock.checks.guard_ring``, run by ``make test``) and
       its tests in ``tests/test_guard_ring.py`` cover the crossings, and the
       fault ``guard_ring_removed`` in signoff's faults check shows that the
       check fails on a macro without the ring.
   * - S8. A deck that sets its own seed makes all mismatch samples alike.
     - A seed option after signoff's header overrides the sample's seed.
     - Low
     - Decks take the seed from the header only.
     - Partly. ``tests/test_model.py`` checks that our own accuracy decks set
       no seed, and the tests of the lock and free-running benches check
       their decks. The warm benches are not built yet.
   * - S9. The band was a figure to check, not a constraint of the sizing.
     - A ring far below 2 GHz passes every margin at 10 fC, as the
       first-numbers receiver did at 0.15 GHz at ss and 1.14 V.
     - High
     - The sizing places the dark ring between 1.6 GHz and 2.0 GHz at every
       corner at its code and locked ``vauto``.
     - Done in the sizing (band edges tested just past each limit). The
       tool-accuracy test compares the predicted frequency with schematic
       runs at tt, ss 1.14 V and ff 1.26 V.
   * - S10. The band was held only in the model.
     - A search that commits a different code from the prediction lands far
       from the predicted frequency.
     - High
     - A free-running bench on the extracted netlist at the committed code,
       and a search that picks the locking code nearest the band's middle.
     - Done. The free-running bench runs on the extracted netlist at every
       corner, and ``python -m potlock search`` commits the locking
       code nearest the band's middle. Our band check fails CI on a corner
       outside the band unless it is a listed miss.
   * - S11. One loop delay per corner cannot decide whether the band fits.
     - A fitted delay of 52 ps to 159 ps at ff 1.26 V is needed to match the
       dark ring, so a single value misplaces the band's codes.
     - High
     - Each crossing's delay comes from the slope of ``in`` and the load on
       ``reset``. The period model is held within 20 % of dark-ring runs
       before it sizes, and the sizing reports each corner's code span and the
       frequency step of one code at ff.
     - Done. The model integrates INV1 and INV2 with the kit's device table
       for each slope. ``python -m potlock.accuracy`` runs the dark ring over
       ``vauto`` and code at every corner. The view reports the code spans and
       the step at ff (see T1).
   * - S12. The first margin does not bound the frequency from above.
     - A ring at 2.12 GHz dark still locks because each pulse stretches the
       reset phase.
     - Medium
     - The band's upper edge is a constraint of its own.
     - Done in the sizing, and held on the extracted netlist by the
       free-running bench and our band check.
   * - S13. The band does not give sensitivity at ff.
     - The review's hand model of the ring at ff puts the least charge of a
       2.0 GHz ring at 4.3 fC and of a 0.86 GHz ring at 1.8 fC.
     - Medium
     - The sizing predicts the least charge per corner, and the charge bench
       is held to that prediction.
     - Partly. The view holds the predicted least charge per corner. The
       charge bench is not built yet.
   * - S14. A slow train first cannot seed a divide-by-two state.
     - A ring inside the band fires on its own in every period of a 1.0 GHz
       train.
     - Medium
     - A testbench switch holds ``reset`` high across every second pulse for
       10 periods, at all five corners, at 10 fC and 5 fC.
     - Done. ``python -m potlock.benches.harmonic`` ("Harmonic test").

Review of the tuning change
---------------------------

Taking ``vauto`` off the DAC changed the architecture, so one reviewer was
given only the requirements, the plan and "Tuning of the third stage", and
worked cases on a stand-in of the plan's first-numbers receiver with the
change applied (about 90 schematic runs). It found five faults. None of them
is fixed in this sizing, and each stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 16 28 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1. At ff one unit step is about as wide as the band.
     - In the stand-in at ff and 1.26 V, 6, 7 and 8 units gave 1.25 GHz,
       1.72 GHz and 2.08 GHz. An offset of the reference diode moves every
       unit together, and the loop no longer cancels it. Our sizing predicts
       0.43 GHz for one unit at ff 1.26 V, with only codes 9 and 10 in the
       band.
     - High
     - Finer steps at the fast corners, for example a range bit that scales
       the units' mirror ratio, and a sizing limit on the step at ff.
     - Open. The sizing reports the step, and ``signoff/pending`` holds it.
   * - T2. The cold-start peak of ``in`` still exceeds 1.5 V.
     - With ``vauto`` at 0 V the precharge lifts ``in`` close to vdd every
       cycle, and a pulse landing then takes ``in`` to 1.56 V in the
       stand-in. A code below about 4 to 6 units leaves ``in`` above 1.6 V
       for good.
     - Medium
     - Cap the precharge current at start-up, for example with a series PMOS
       on ``pbias``, or preset ``vauto`` near mid-range.
     - Open. The model predicts the peak, and the tool-accuracy test compares
       it with a 10 ns schematic cold start at three corners.
   * - T3. Start-up is a slow settle, not a pump ramp.
     - At ss and 1.14 V the duty sat at 41 % to 50 % from 5 ns on, so the
       pump never ran at full current, and ``vauto`` came within 10 mV only
       at 156 ns.
     - Medium
     - Model start-up as the loop's settling and size the pump against it.
     - Partly done. The model integrates the duty loop from a cold start
       (``Receiver.settling``), and ``make settling-check`` compares it with
       the time the long cold-start runs take to bring ``vauto`` within
       10 mV at tt and ss 1.14 V. With the extracted wiring the model
       settles at tt in 200 ns against the macro's 385 ns and finds no lock
       at ss 1.14 V, so both comparisons stand as listed misses ("The model
       against the extracted macro"). The pump is not sized against the
       settle yet.
   * - T4. The quarter-width precharge fault is not caught.
     - The stand-in locked at all five corners with the quarter-width
       precharge, at ``vauto`` 0.28 V to 0.57 V.
     - Medium
     - Have the lock bench fail when the settled ``vauto`` leaves 0.3 V to
       0.9 V, or list the fault with this analysis.
     - Open. The fault entry runs the lock bench at all five corners, the
       receiver still locks there, and the fault stands in
       ``signoff/pending`` with that analysis (R7 above).
   * - T5. Unit switching kicks ``nbias``.
     - ``nbias`` showed 20 mV to 55 mV peak to peak, which moved the duty at
       ss and 1.14 V by 1.3 points through the pump's NMOS source.
     - Low
     - A reference leg of the DAC's own, or a MOS capacitor on ``nbias``.
     - Open.

The reviewer found no fault in the loop's sense and its single stable point,
the settling time constant, the harmonic test at three corners, the second
margin at the in-band codes, the delay spread from a reference offset, noise
on ``nbias`` and the supply current.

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

Third review
------------

The plan's changes after the first whole sign-off (the delay figure, the
settled presets, the charge ladder, the model held to the extracted macro, the
optical entry point and the measured budget) were read by one reviewer with
the requirements, the plan and the landed design's figures, working cases
with hand calculations. Five faults were found, U1 to U5, and the plan carries each fix.

.. list-table::
   :header-rows: 1
   :widths: 16 28 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1. The delay row could fail a receiver that meets 15 ps, or pass
       one that misses it.
     - signoff holds the samples' mean less and plus three sigma to the
       limit. With a mean offset of -1.5 ps and three sigma of 14 ps the
       lower end is -15.5 ps and fails, while a bench that sets as_printed
       is held at its upper end only, so three sigma of 16.4 ps passes.
     - High
     - The delay bench prints each sample's settled delay less the nominal
       settled delay and sets no as_printed, so both ends are held within
       15 ps of the nominal. The log prints the offset and the sigma apart.
     - Done. The delay bench (``potlock/benches/delay.py``) sets no
       as_printed, and ``python -m potlock.benches.spread`` prints the offset
       and the sigma after each sign-off run. ``tests/test_spread.py`` builds
       sample sets whose ends lie just inside and just outside 15 ps on each
       side and checks the ends that the log prints. Holding them to the
       row is signoff's, which our tests do not repeat.
   * - U2. A nominal simulated in the same call is not available to a bench
       that runs one sample a call.
     - Every call carries its sample's mismatch, a second settled run in
       every call costs 37 to 51 CPU minutes, and the lock bench's delay is
       8.6 ps short of settled.
     - High
     - The settled nominal delay of each corner is recorded in
       ``design/codes.json`` from the long run that gives the settled
       ``vauto``, and after each sign-off run our own check holds it within
       0.5 ps of the same bench run at tt without mismatch.
     - Done. ``python -m potlock.benches.settled`` records the settled
       ``vauto`` and delay of every corner from a 900 ns cold start, and the
       stretch row delay_nominal runs the delay bench at tt without mismatch
       in every sign-off run. ``python -m potlock.benches.spread`` fails when
       that run lies more than 0.5 ps from the record, tested with a nominal
       0.6 ps stale on each side. In the CI run of commit 61b2d71 it lay
       -0.109 ps off.
   * - U3. A settling rate leaves several picoseconds still to settle when
       the loop's time constant is near 100 ns.
     - A rate r a cycle leaves r times tau over T. At 0.02 ps a cycle that
       is 4 ps, and a sample whose ``vauto`` sits 0.12 V off would be read
       4 ps short.
     - High
     - Each warm bench finds its own balance from runs with ``vauto`` held
       by a source, presets there, and fails when the delay still to settle,
       not its rate, exceeds 0.5 ps.
     - Done for the charge and jitter benches (``potlock/benches/warm.py``,
       tested in ``tests/test_warm.py``). The amount left is the drift of
       ``vauto`` over the counting window times the loop's time constant,
       the capacitance on ``vauto`` over the conductance that the held runs
       measure, times the delay's sensitivity to ``vauto``. The delay bench
       uses the same code, and every one of its 40 samples in the CI run of
       commit 61b2d71 settled within the bound, the worst leaving 0.43 ps.
       ``python -m potlock.benches.delay_check`` runs the first sample again
       with every settle four times longer after each sign-off run.
   * - U4. Each charge step was counted before it had settled.
     - Each step moves the balance, since the reset branch carries 2Q/T
       more than the precharge. With about 70 ns a step, each step is
       counted at 0.4 of a time constant with two thirds of its move to
       come.
     - Medium
     - The balance is found afresh at every step of the ladder.
     - Done. The charge bench finds each step's balance and judges its
       settling as above. A rerun with every step twice as long
       (``--stretch 2``) gave the same least charge at every corner
       ("Benches").
   * - U5. The three warm benches did not fit the 35 minutes left on two
       cores.
     - Settled delay samples, ten jitter runs and settled ladders came to 83
       to 105 CPU minutes against 71, so CI would take 66 to 77 minutes.
     - High
     - The balance preset shortens each warm run, the test stage loses most
       of the fresh sizing run, and the budget takes every measured run
       time.
     - Done. "Run time" gives the measured stages of a whole CI run with the
       charge, jitter and delay benches, pinned to two cores.
