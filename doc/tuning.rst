Tuning of the third stage
=========================

The plan lets ``vauto`` drive the gates of both branches of the third stage,
the precharge PMOS source and the DAC's unit sources. We changed that. The
DAC's unit sources now take their gate from ``nbias``, the reference diode
that also feeds the pump, so each unit carries a mirrored copy of the
reference current. ``vauto`` drives only the precharge source. This page says
why, and what it changes.

Why the plan's tuning cannot reach the band
-------------------------------------------

The sizing must place the dark ring between 1.6 GHz and 2.0 GHz at every
corner, at a code at least 4 steps from each end. The ring's period is set by
the crossing delays of INV1 and INV2, and those delays depend on the slope of
``in``, so the band asks for a certain pair of branch currents at each corner.
At lock the charge balance fixes their difference instead. With a balanced
duty and 10 fC at 2 GHz the reset branch carries about 40 uA more than the
precharge. An early version of the equation model, before it carried the
charge sharing with the DAC's tail, put the pairs near 60 uA and 100 uA at ss
and 1.14 V and near 20 uA and 60 uA at ff and 1.26 V.

With both gates on ``vauto``, the locked ``vauto`` at ff must sit high enough
to throttle the strong ff precharge to 20 uA, near 0.8 V, where each ff DAC
unit is in strong inversion. At ss the locked ``vauto`` sits near 0.4 V,
where each ss unit is near threshold. A scan with that early model over
precharge widths of 2 um and 4 um, lengths of 0.13 um to 1 um and unit
sources of 0.5 um by 0.13 um to 1 um needed 1.4 to 2.8 units at ff and
1.26 V against 90 to 700 at ss and 1.14 V for the band. The DAC offers 1 to
32 units, and 3 to 30 inside the codes allowed. The scan's script was not
kept.

The change
----------

With the unit sources on ``nbias`` the code sets the reset branch's current
directly, and the duty loop moves ``vauto`` until the precharge carries that
current less the charge term. The code therefore sets both locked currents.
The R9 fault, a duty loop on the DAC alone cancelling the code, cannot arise,
because the loop now acts only on the precharge. The reset branch also
carries its mirrored current from the first cycle, so ``in`` has a discharge
path from the first cycle once the bias is up. While the supply and the bias
come up under light, it has none, and the pulses still pump it above the
supply.

.. list-table::
   :header-rows: 1

   * - Node
     - Plan
     - Now
   * - unit source gates
     - ``vauto``
     - ``nbias``
   * - precharge source gate
     - ``vauto``
     - ``vauto``
   * - load on ``vauto``
     - capacitor, 32 unit gates, precharge gate, pump sources
     - capacitor, precharge gate, pump sources
   * - load on ``nbias``
     - reference diode, pump and mirror gates
     - the same and 32 unit gates

The layout of the DAC is unchanged. Its spine and tracks that carried
``vauto`` now carry ``nbias``.

What the sized receiver shows
-----------------------------

The committed sizing view (``python -m potlock size``) places the dark ring
in the band at all five corners, at codes 9 (ff 1.26 V) to 47 (ss 1.14 V).
The review of this change ("Design review", T1 to T5) found the weak points,
and the sized receiver shows the same ones. One unit moves the dark ring by
0.45 GHz at ff and 1.26 V in the view of commit 3ac1222, about the band's
width. The cold-start peak of
``in`` is still above 1.5 V, at 1.60 V to 1.64 V in the 10 ns schematic cold
starts of ``python -m potlock.accuracy``, because the precharge runs at full
strength while ``vauto`` is low. Both stand in ``signoff/pending``.

A second change came with the sizing. The pump's switches now sit at the
rails, between the supply and each source. With a switch between a source
and ``vauto``, the node between them swung to its rail while the switch was
open and dumped that charge onto ``vauto`` when it closed. In a schematic
cold start of an earlier sizing at tt this held the duty at 33 % instead of
the 50 % that the DC currents set.
