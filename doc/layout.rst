Layout of the receiver
======================

The macro ``clock_receiver`` is drawn whole by our tiler, ``python -m
potlock.layout clock_receiver``, from the sizing view. Every cell uses our own
device generator (``potlock/layout/mos.py``), and the top cell is placed and
routed by ``potlock/layout/macro.py``. No kit cell is in it. The netlist that
LVS reads is written by the netlister from the same view, never from the
layout.

Floorplan
---------

The macro is 24.8 um wide and 35.5 um high, 880 um2 by its bounding box as
signoff's LVS reports it in the CI run of commit 59e1ba6.
The DAC array, ``reset_stack``, fills the bottom with four rows of eight units
and a dummy at each row end. Its Metal3 spines for ``tail``, ``nbias`` and the
six code bits run up its left side, with the ``vss`` spine on Metal1 beyond
them.

The front end sits above the spines at the macro's left edge, with its tail
exit straight over the ``tail`` spine. Its guard ring, 5.2 um by 7.9 um in the
guard-ring check's report of that run, holds INV1, the precharge cell upside down on INV1's vdd rail, and the reset
NMOS under the precharge, so that the precharge's drain stub runs straight
down onto the reset NMOS's drain. INV2 to INV4 form a row just above the ring.

Right of the ring a channel carries four Metal3 risers, for ``vdd``,
``reset``, ``out_b`` and ``vauto``. The ``vauto`` capacitor sits above the
right part of the array, and the pump and the bias sit above the capacitor,
the far side of it from ``in``. ``nbias`` leaves the bias on the right, runs
down the macro's right edge on Metal3 and returns under the array on Metal2 to
its spine. The ``vss`` strap runs along the right edge beside it.

Node ``in`` is Metal1 inside the ring, from the precharge's drain down to the
reset NMOS's drain and across to INV1's gate. It leaves the ring westward on
Metal2 to its pin on the macro's left edge. ``n1`` and ``vdd`` leave the ring
upward on Metal2, ``reset`` and ``vauto`` leave it eastward on Metal2, and
``tail`` enters from below on Metal3. No other net crosses the ring.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Pin
     - Edge
   * - in
     - Metal2
     - left
   * - out
     - Metal3
     - top
   * - code0 to code5
     - Metal3
     - bottom
   * - vdd
     - Metal3
     - top
   * - vss
     - Metal3
     - right

The inner nets ``n1``, ``reset``, ``out_b``, ``vauto`` and ``tail`` carry
labels in the top cell. The extracted netlist keeps them as node names, so a
bench can hold or probe ``xdut.vauto``.

Cells
-----

Areas are the bounding boxes that signoff's LVS reports, in the CI run of
commit 59e1ba6.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Drawn as
   * - inverter
     - 5.6
     - one NMOS and one PMOS on a shared gate
   * - precharge
     - 7.1
     - two PMOS gates over one diffusion
   * - front_end
     - 65.5
     - INV1, precharge and reset NMOS inside the guard ring
   * - dac_unit, dac_dummy
     - 2.8
     - two NMOS gates over one diffusion
   * - reset_stack
     - 236.2
     - 32 units and 8 dummies
   * - bias
     - 88.2
     - NMOS row over ``vss``, PMOS row under ``vdd``, tracks between
   * - charge_pump
     - 46.1
     - as bias
   * - vauto_cap
     - 158.7
     - three NMOS fingers of 10 um by 4 um
   * - clock_receiver
     - 880.0
     - the macro

Checks
------

signoff runs DRC, LVS and extraction on every cell above, and all ten pass
in the CI run of commit 59e1ba6. In the same run our guard-ring check traces ``in`` through the macro's layout and finds four terminals on it
(the gates of INV1's NMOS and PMOS, the reset NMOS's drain and the precharge's
drain), all inside a closed ring on ``vss`` with contacts on every side, and
only ``in``, ``n1``, ``reset``, ``tail``, ``vauto``, ``vdd``, ``vss`` and the
precharge's inner node over its inside. The kit's antenna rules report no
marker on the macro.

Summed over the Cw capacitors of the extracted netlist that signoff's
extraction wrote for commit 160c001, the wiring capacitance on ``in`` is
1.6 fF, against the
0.5 fF that the equation model assumes for the wire. ``tail`` carries 40 fF of
wiring and ``reset`` 4 fF. The extracted ring runs slower than the model
predicts ("Benches"), and these wires are the first suspects, though no run
has separated the causes yet.

The front end is drawn from the view's sizes, so other precharge widths draw
too. A precharge narrower than INV1 ends above INV1's gate pad, and its stubs
then run down past the pad. The front end at precharge widths of 0.5 um,
1 um, 2 um and 4 um passed signoff's DRC and LVS on this machine.
