Run time
========

The plan's budget table ("Potlock architecture", section "Budgets") is an
estimate until the whole sign-off run with its benches is timed. The
sign-off run holds no bench yet, but CI now also runs the sizing once, the
model's comparison with ngspice and the pump's checks. The figures below come
from ``taskset -c 0,1 bash .ci/run`` with an empty HOME, on a clean clone of
commit 9286edb, pinned to two cores.

.. list-table::
   :header-rows: 1

   * - CI stage
     - Time on two cores
     - What it does
   * - install
     - 0 s
     - make and patch were present, so nothing was installed
   * - test
     - 892 s
     - Python package install, all netlists and GDS, 155 unit tests (351 s,
       most of it the fresh sizing run), ``make accuracy`` and ``make
       pump-check``
   * - signoff
     - 307 s
     - the whole ``signoff run`` on a fresh build
   * - whole CI
     - about 1200 s
     - the sum of the stages

Inside that sign-off run, DRC of the five drawn cells took 13 s, LVS 2 s and
extraction 2 s. The three faults took 293 s, most of it the slope-sign fault,
whose command runs the tool-accuracy part of ``python -m potlock.accuracy``
on the clean copy and on the patched one, nine schematic runs each.

The model's comparison runs 9 schematic runs at three corners and 25 dark
rings over ``vauto`` and code at all five corners, each on one thread. The
benches' share of the plan's estimate, 62 to 71 CPU minutes, is still to be
measured.
