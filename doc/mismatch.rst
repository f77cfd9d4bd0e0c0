Delay mismatch
==============

The row delay_spread holds the Monte Carlo spread of the delay from pulse
peak to the rising edge of ``out`` within 15 ps at tt, from 40 samples with
fixed seeds. Each sample runs the delay bench ("Benches", section "Delay
bench") on the extracted macro, with every transistor drawing its own
mismatch from the kit. This note gives what the Monte Carlo shows, which
devices set the spread and what the re-sizing should change.

Monte Carlo at tt
-----------------

The sign-off run of the CI run of commit 61b2d71 measured the 40 samples at
the committed code 13.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - nominal settled delay
     - 230.04 ps, and 229.93 ps from the bench without mismatch
   * - mean offset of the samples
     - -1.00 ps
   * - sigma
     - 8.62 ps
   * - three sigma
     - 25.8 ps, with a 90 % interval of 21.9 ps to 31.8 ps for 40 samples
   * - mean less and plus three sigma
     - -26.8 ps and +24.9 ps, against 15 ps
   * - offset of the samples
     - -19.9 ps to +15.1 ps

The row misses. An earlier trial of 20 samples from commit 74e5e81 ("Potlock
architecture", section "Lock margins") gave three sigma of 20 ps with a 90 %
interval of 16 ps to 27 ps, and our 25.8 ps lies inside it.

The locked phase
----------------

Each sample settles to its own balance point of the duty loop, and its
``vauto`` settled anywhere from 0.439 V to 0.679 V against 0.563 V for the
nominal. Where ``vauto`` settles decides how far ``in`` has charged towards
Vm when the pulse arrives. The bench prints Vm less v(in) at the pulses'
starts, and the samples spread it from -278 mV to +233 mV around the
nominal's 45 mV. A pulse that lands with ``in`` already near Vm has less to
do, and the edge comes sooner.

The delay follows that margin. Its correlation with the offset was 0.867
over the 40 samples, the same picture as the trial's 0.84. The correlation
with the settled ``vauto`` was 0.850, and with Vm of INV1 alone only 0.123.
So the spread comes mostly from where the loop settles, not from INV1's trip
point itself.

Sensitivity of each device
--------------------------

``python -m potlock.benches.mismatch`` shifts one parameter of one device at
a time on the extracted macro at tt, by two of the kit's sigmas, with
ngspice's ``alter`` on the kit's inner PSP instance, and runs the delay bench
from its own balance. The kit's mismatch library draws four parameters for
every sg13_lv_nmos and sg13_lv_pmos instance.

.. list-table::
   :header-rows: 1

   * - Parameter
     - One sigma, NMOS
     - One sigma, PMOS
   * - threshold shift ``delvto``
     - 3.9 mV um over the root of the gate area
     - 2.2 mV um over the root of the gate area
   * - mobility factor ``factuo``
     - 0.5 % um over the root of the gate area
     - 0.33 % um over the root of the gate area
   * - width ``w``
     - 4 nm
     - 4 nm
   * - length ``l``
     - 2 nm
     - 2 nm

The study shifted the threshold and the mobility of all 102 devices, and the
width and length of the 36 devices that carry current at code 13. The other
66 are the 16 dummies and the DAC units and switches of the three bits that
code 13 leaves off. Their threshold and mobility shifts moved the delay by at
most 0.0005 ps per sigma, so their width and length were not run. Each
device's share is its sensitivity in ps per sigma, squared, over the sum of
all squares. The delay taken is the window's mean plus the bench's own
estimate of what is still to settle. The run is the study at commit
e6a19d4, which wrote ``design/mismatch.json``.

The ten largest shifts:

.. list-table::
   :header-rows: 1

   * - Device
     - Size W/L (um)
     - Parameter
     - ps per sigma
     - Share
   * - DAC reference diode
     - 0.3/0.3
     - threshold
     - -7.02
     - 62.9 %
   * - INV3 NMOS
     - 0.5/0.13
     - threshold
     - +2.25
     - 6.5 %
   * - INV2 PMOS
     - 0.7/0.13
     - length
     - +2.02
     - 5.2 %
   * - INV4 PMOS
     - 0.7/0.13
     - length
     - +1.43
     - 2.6 %
   * - INV2 PMOS
     - 0.7/0.13
     - threshold
     - +1.30
     - 2.2 %
   * - INV4 PMOS
     - 0.7/0.13
     - threshold
     - +1.23
     - 1.9 %
   * - reset NMOS
     - 1/0.13
     - threshold
     - +1.17
     - 1.8 %
   * - INV1 NMOS
     - 0.5/0.13
     - threshold
     - +0.95
     - 1.2 %
   * - pump NMOS source
     - 2/2
     - threshold
     - +0.94
     - 1.1 %
   * - pump bias NMOS
     - 2/2
     - threshold
     - -0.91
     - 1.1 %

By device, over all four parameters:

.. list-table::
   :header-rows: 1

   * - Device
     - Share
   * - DAC reference diode
     - 64.2 %
   * - INV2 PMOS
     - 8.1 %
   * - INV3 NMOS
     - 7.5 %
   * - the seven DAC unit sources that code 13 switches on
     - 5.8 %
   * - INV4 PMOS
     - 4.9 %
   * - reset NMOS
     - 1.9 %
   * - INV1 PMOS and NMOS
     - 2.9 %
   * - pump sources, switches and bias
     - 2.9 %
   * - INV2 NMOS
     - 1.1 %
   * - all others
     - 0.8 %

The root-sum-square of all 276 shifts is 8.85 ps, against the Monte Carlo's
8.62 ps, so the one-at-a-time shifts account for the spread within 3 %.
Thresholds carry 86.5 % of the variance, lengths 9.0 %, mobility 3.4 % and
widths 1.2 %.

The largest sensitivity was run again at other shifts with ``--devices X56
--parameters delvto --shift S`` at commit dda648b, the DAC reference diode
being X56 in the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Shift of the diode's threshold
     - Delay
     - ps per sigma
   * - -2 sigma
     - 240.42 ps
     - -5.19
   * - -1 sigma
     - 235.46 ps
     - -5.41
   * - none
     - 230.05 ps
     -
   * - +1 sigma
     - 223.38 ps
     - -6.67
   * - +2 sigma
     - 216.01 ps
     - -7.02

The delay bends. A fit through the points at one sigma gives -6.04 ps per
sigma with a curvature of -0.63 ps per sigma squared, so the +2 sigma shift
of the study overstates this device's variance by about a third. With the
fitted slope the root-sum-square becomes 8.09 ps, still within 7 % of the
Monte Carlo. The curvature also moves the samples' mean by -0.63 ps, which
is most of the -1.00 ps mean offset of the Monte Carlo.

Vm of INV1 from the bench's DC sweep of the whole macro without mismatch,
602.78 mV, agrees with the lock bench's separate DC run of the schematic
inverter, 602.8 mV, in the sign-off run of the CI run of commit 94f7fd5.

Two mechanisms stand out. The DAC reference diode sets ``nbias`` for all
the unit sources and the pump's NMOS source and bias, so its threshold moves
the reset branch's current and the pump's currents together. The loop
answers by settling at another ``vauto``, and the pulse lands at another
point of the ring's ramp. With the unit sources and the pump's devices, this
balance mechanism holds 73 % of the variance. The diode is drawn at the
kit's 0.3 um by 0.3 um, where one sigma of threshold is 13 mV.

The second mechanism is the edge's own path, INV1's NMOS, INV2's PMOS,
INV3's NMOS and INV4's PMOS, the devices that switch on the way from the
pulse to the rising edge of ``out``. All are drawn at the
minimum length of 0.13 um, where 2 nm of length is 1.5 %, and they hold
23 % of the variance.

Extreme corners
---------------

Ten samples at each extreme corner ran at design time as characterisation,
outside CI, with ``signoff sim signoff/clock_receiver.toml delay --corner C
--samples 10`` at commit e6a19d4. The offsets are taken from each corner's
own settled delay.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal delay
     - Mean offset
     - Sigma
     - Mean less and plus three sigma
     - Correlation with Vm less v(in)
   * - ss 1.14 V, code 63
     - 331.72 ps
     - -7.19 ps
     - 7.61 ps
     - -30.0 ps and +15.6 ps
     - 0.863
   * - ff 1.26 V, code 7
     - 167.60 ps
     - -3.27 ps
     - 5.05 ps
     - -18.4 ps and +11.9 ps
     - 0.894

Ten samples pin sigma down only loosely, and the 90 % interval of three
sigma is 16.7 ps to 37.6 ps at ss and 11.0 ps to 24.9 ps at ff. At ss the
samples' mean lies 7.2 ps below the nominal, while the pulse lands 80 mV to
310 mV below Vm. At tt the diode's curvature gives most of the mean offset,
and a stronger curvature at ss would give this one, but we have not run the
shifts at ss to show it. Since the row holds both ends about the nominal,
such a shift adds to the spread.

What the re-sizing should try
-----------------------------

The row asks for both ends within 15 ps, so sigma must fall from 8.6 ps to
5 ps with the mean on the nominal, or to 4.7 ps with today's mean offset of
-1 ps. The variance must fall to about a third. A first-order estimate
divides each device's variance by the factor on its gate area and keeps the
sensitivities of the +2 sigma study as they are, which the re-sizing's own
Monte Carlo must confirm.

.. list-table::
   :header-rows: 1

   * - Change
     - Sigma
     - Three sigma
   * - as drawn
     - 8.85 ps
     - 26.6 ps
   * - DAC reference diode at 16 times the area, 1.2 um by 1.2 um
     - 5.58 ps
     - 16.7 ps
   * - and the DAC unit sources at 4 times the area
     - 5.27 ps
     - 15.8 ps
   * - and INV2, INV3 and INV4 at 4 times the area
     - 3.86 ps
     - 11.6 ps

The diode is the change to make first. It sits in the bias cell, outside the
ring, so a larger one costs area and some ``nbias`` capacitance, which also
damps the kick from the units (design review T5). The unit sources scale the
DAC's area by their own factor. The inverters of the edge's path are the
hard part, because a longer INV2 and INV4 slow the ring and load ``reset``
and ``out_b``, which moves the band and the margins. A wider device at the
same length lowers the threshold's share but not the length's. Their
balance belongs to the re-sizing, which must also keep the mean offset small
at ss, where it is -7.2 ps today.
