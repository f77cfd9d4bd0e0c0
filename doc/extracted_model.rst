The model against the extracted macro
=====================================

The receiver we sign off is the extracted macro, so the equation model has to
hold to it and not only to the schematic. Until now the model carried 0.5 fF
of wiring on ``in`` and on ``tail`` and 2 fF on ``vauto``, put the dark ring
24 % to 44 % faster than the extracted macro and found no lock at the
committed codes once it was given the real wiring. This page describes the
wiring view, the two changes to the falling edge and the lock that the
wiring made necessary, and where the model now stands against the extracted
macro, including its predictions of the delay spread and of the settling.

Wiring view
-----------

``python -m potlock wiring`` reads the netlist that ``signoff extract`` writes
and sums the extracted capacitors on each timing net into
``design/wiring.json``. A capacitor between two nets counts fully on each,
since the model loads every node to ground. The model adds each figure to its
node. ``make wiring-check`` extracts the macro afresh in every CI run and
fails when a committed figure is off by more than 10 % or by more than 1 fF.

.. list-table:: Wiring of the committed macro (``python -m potlock wiring`` at commit 5bd4716)
   :header-rows: 1

   * - Net
     - Wiring
     - Node in the model
   * - ``in``
     - 1.576 fF
     - ``c_in``
   * - ``n1``
     - 1.078 fF
     - ``c_n1``
   * - ``reset``
     - 3.972 fF
     - ``c_reset``
   * - ``tail``
     - 39.903 fF
     - ``c_tail``
   * - ``vauto``
     - 21.629 fF
     - ``c_vauto``
   * - ``out_b``
     - 5.111 fF
     - ``c_out_b``
   * - ``nbias``
     - 40.898 fF
     - none, since the model has no ``nbias`` node

The sizing reads the wiring view by default (``--wiring``). The committed
sizing view was sized with the old estimates and records them under
``wiring``, and the unit test that sizes afresh uses what the view records.
"Sizing with the wiring" below says why the view stays so for now.

The falling edge and the lock
-----------------------------

The 40 fF on ``tail`` changes how ``in`` falls. A lit run of the accuracy
test's deck on the extracted macro at tt, code 13, warm from the settled
``vauto`` (commit 5bd4716, waveforms written out) showed ``in`` falling from
about 1.2 V to Vm in about 90 ps along a nearly straight line at 8 V/ns,
while the model, which treated the reset device as one conductance taken at
zero drain voltage, let it fall as an exponential in 53 ps. The reset device
runs in saturation down to Vm and carries about 110 uA to 140 uA while the
tail rises behind it. The model now follows that. Down to Vm it takes the
device's current from the device table at its gate, halfway between the
precharge switch's turn-off and vdd, and at the tail's voltage halfway down,
where the charge that the units leave has lifted it by then. Below Vm it keeps
the shared-charge form. A small tail reaches the device's cutoff before
``in`` reaches Vm, and then the old form holds all the way, so the estimates
of the committed view see little change.

The second change concerns which cycles count as locked. The model used to
accept only cycles where the pulse itself carries ``in`` across Vm. At low
codes and at the fast corners the extracted macro locks with the ring
reaching Vm first and the pulse landing while INV1 is still switching (the
lock bench saw ``in`` 108 mV and 148 mV above Vm at tt and ff 1.14 V), and the
model now takes those cycles too. Its ``reset`` then rises after the pulse's
own delay or the dark ring's, whichever ends first.

For start-up the model needs the duty of a ring that the pulses do not lock.
With the pulses landing at every phase, their current adds on average to the
precharge's, and the reset branch takes both out over a longer high phase.
This lifts the duty above the dark ring's.

.. list-table:: Locking codes with the extracted wiring (model at commit 3ac1222, macro from the lock search at commit 15a963f)
   :header-rows: 1

   * - Corner
     - Committed code
     - Extracted macro
     - Model before
     - Model now
   * - tt
     - 13
     - 7 to 32
     - 3 to 8
     - 5 to 54
   * - ss 1.14 V
     - 63
     - 11 to 63
     - 5 to 46, with a gap
     - none
   * - ss 1.26 V
     - 15
     - 7 to 63
     - not run
     - 5 to 63
   * - ff 1.14 V
     - 11
     - 7 to 20
     - not run
     - 5 to 18
   * - ff 1.26 V
     - 7
     - 5 to 12
     - 1 to 2
     - 3 to 8

At ss 1.14 V the model finds no lock at any code. There the reset device's
gate sits at 0.88 V in the model and the device carries about 60 uA, less
than the 116 uA of the units at code 63, so the falling edge and the fall
delay after it take most of the period. The extracted macro locks there, so
the device carries more, and we take this as the next thing to look at.

Comparison
----------

``make accuracy-extracted`` runs ``python -m potlock.accuracy --part
extracted`` at tt, ss 1.14 V and ff 1.26 V at the committed codes and the
settled ``vauto`` recorded by ``python -m potlock.benches.settled`` at commit
177df7c, and sweeps the dark ring over ``vauto`` and code at every corner. The
dark runs take a 10 ps step, which gave the frequency and dark slope of a 2 ps
run within 0.15 % at tt. The lit runs start warm from the settled ``vauto``
and count 32 periods from 20 ns of a 40 ns run. Misses over 20 % stand in
``design/accepted_misses.toml`` and ``signoff/pending``. The figures below are
from that part with the model of commit 3ac1222.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, code 13
     - ss 1.14 V, code 63
     - ff 1.26 V, code 7
   * - Dark ring at the settled ``vauto``
     - 1.645 GHz against 1.663 GHz (-1.0 %)
     - 1.465 GHz against 1.495 GHz (-2.0 %)
     - 1.203 GHz against 1.273 GHz (-5.5 %)
   * - Dark slope
     - -6.1 %
     - -7.6 %
     - +2.5 %
   * - Trip point
     - -0.7 %
     - -0.9 %
     - -0.6 %
   * - Locked ``vauto`` against the settled one
     - 0.568 V against 0.5639 V (+0.8 %)
     - no lock
     - 0.744 V against 0.7905 V (-5.9 %)
   * - Supply current
     - 132 uA against 144 uA (-8.1 %)
     - no lock
     - 144 uA against 164 uA (-12.4 %)
   * - ``in`` below Vm at the pulse
     - 103 mV against 49 mV
     - no lock
     - -4 mV against 46 mV
   * - Second margin
     - 145 ps against 187 ps (-22.5 %)
     - no lock
     - 176 ps against 194 ps (-9.4 %)
   * - Lit slope
     - 34.7 V/ns against 25.2 V/ns (+37.7 %)
     - no lock
     - 1.16 V/ns against 24.3 V/ns

Every point of the dark-ring sweep lies within 10.3 % of the extracted
macro, most within 3 %. The locked cycle at tt ends its high phase about
40 ps late (``reset`` falls 357 ps after the pulse against about 313 ps), so
the model leaves the precharge less time and puts ``in`` twice as far below Vm
at the pulse. At ff 1.26 V the model locks with the ring 4 mV ahead of the
pulse, while the macro lets the pulse land 46 mV below Vm, and the lit slope
is then the precharge's alone.

Delay spread
------------

``python -m potlock spread`` shifts the threshold and the current factor of
each device on the delay's path by a quarter of the kit's sigma each way
(3.9 mV um and 0.5 % um for the NMOS, 2.2 mV um and 0.33 % um for the PMOS,
over the root of the gate area), finds the model's lock again and sums the
delay changes in quadrature. The DAC units shift together, with their sigma
over the root of the units that are on. INV3 and INV4 are not in the model.
After sign-off it also reads the Monte Carlo's samples.

.. list-table:: Delay sigma at tt, code 13
   :header-rows: 1

   * - Source
     - Sigma
   * - Model (commit 3ac1222)
     - 4.64 ps
   * - Mismatch study on the extracted macro (commit e6a19d4)
     - 8.85 ps
   * - 40-sample Monte Carlo in sign-off (CI run of commit 5bd4716)
     - 8.62 ps

The model ranks the DAC reference diode's threshold first with 61 % of the
variance, as the study does with 63 %, followed by INV1's NMOS, the DAC
units and INV2's PMOS. It gives the diode -3.63 ps per sigma against
-7.02 ps in the study, which is most of the shortfall, and it lacks INV3 and
INV4, about 11 % of the study's variance. Both comparisons stand as listed
misses.

Settling
--------

The model integrates the duty loop from a cold start. Below the lock the
pump's net current is the charging current over the cycle's duty less the
discharging current over the rest, with the locked cycle's duty where the
model finds one and the unlocked ring's elsewhere, and the time to come within
10 mV of the lock follows from the charge on ``vauto``. ``python -m
potlock.startup`` (``make settling-check``) compares it with the long cold
starts.

.. list-table:: ``vauto`` within 10 mV of its settled value after a cold start
   :header-rows: 1

   * - Corner
     - Code
     - Extracted macro (``potlock.benches.settled`` at commit 177df7c)
     - Model (commit 3ac1222)
   * - tt
     - 13
     - 385.0 ns
     - 200 ns
   * - ss 1.14 V
     - 63
     - 380.5 ns
     - no lock

Both stand as listed misses. The pump's own ramp to the locked ``vauto`` at
tt takes 43 ns in the model, so both the model and the macro confirm design
review T3, that start-up is a slow settle of the loop and not the pump's
ramp.

Sizing with the wiring
----------------------

With the extracted wiring, ``python -m potlock size`` now stops with "the
model finds no lock at any code in any choice at ss_1v14", since every choice
shares the ss 1.14 V behaviour above. We keep the committed view, sized with
the estimates, until that corner locks in the model. The run time of a
sizing with the estimates is in "Run time".
