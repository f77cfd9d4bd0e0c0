Optical input
=============

The receiver's input is a photodiode. The benches model it as a current
source with 10 fF in parallel on ``in``, driven by triangular pulses at
2.0 GHz, and they state the input as a charge per pulse. A link budget states
it as optical power instead, so the tool converts between the two at a
responsivity that we give it.

Optical power
-------------

A pulse of optical power P(t) carries the energy E, the integral of P over the
pulse. At a responsivity R the photodiode turns it into the charge Q = R E,
and the swing on ``in`` is

.. code-block:: text

   dV = R E / Cin = Q / Cin

The model holds this equation beside the swing of a charge, and
``potlock/optical.py`` solves the pair for Q and for E. A train of such
pulses at the rate f = 1 / 500 ps = 2.0 GHz has an average photocurrent of
Q f and an average optical power of E f = Q f / R, which we give in dBm as
10 log10(P / 1 mW).

The hand figure is the specification's charge. 10 fC at 2.0 GHz is an
average photocurrent of 20 uA. At 1 A/W that is 20 uW, or
10 log10(20 uW / 1 mW) = -16.99 dBm, and at 0.5 A/W the same charge needs
40 uW, or -13.98 dBm. The unit tests hold the conversion to these figures.

The responsivity must lie above 0 and at most 1.5 A/W. A photodiode's quantum
efficiency cannot exceed 1, so R is at most q lambda / (h c), which is
1.37 A/W at the 1.7 um cutoff of InGaAs. The command is given no wavelength,
so we take 1.5 A/W as a plain bound over the silicon and InGaAs range. A
charge, power or rate that is zero, negative, not finite or not a number is
refused with a message that names it.

Running the conversion
----------------------

``python -m potlock optical --responsivity 1`` reads the least charge that
the charge bench printed as ``min_lock_charge_fc`` into each corner's
``command.log``, by default under
``build/signoff/clock_receiver/spec/charge``, and prints one row a corner.
``--folder`` names another folder, and ``--charge-fc 10`` converts one charge
without any logs.

.. list-table::
   :header-rows: 1

   * - Column
     - Contents
   * - corner
     - corner of the specification, or ``given`` for ``--charge-fc``
   * - charge fC
     - least charge per pulse
   * - current uA
     - average photocurrent
   * - power uW
     - average optical power
   * - power
     - the same power in dBm, with the responsivity beside it, for example
       ``-16.99 dBm at 1 A/W``

The command exits 0 when every corner has its figure. A log that exists but
holds no ``min_lock_charge_fc`` line means that the charge bench found no
lock even at 10 fC. The command then prints ``no figure`` in that corner's
row and a line that says so after the table, and exits 1. A missing folder
or log, a repeated line, or a value that is not a number above 0 prints an
error and exits 2.
