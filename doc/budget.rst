Run time
========

The plan's budget table ("Potlock architecture", section "Budgets") is an
estimate until the whole sign-off run with its benches is timed. Today the
run holds no bench, so we can only time its layout part. The figures below
come from ``taskset -c 0,1 bash .ci/run`` with an empty HOME, on a clean
clone of commit 994f5a6, pinned to two cores.

.. list-table::
   :header-rows: 1

   * - CI stage
     - Time on two cores
     - What it does
   * - install
     - 0 s
     - make and patch were present, so nothing was installed
   * - test
     - 18 s
     - Python package install, all netlists and GDS, 67 unit tests
   * - signoff
     - 54 s
     - the whole ``signoff run`` on a fresh build
   * - whole CI
     - 72 s
     -

Inside that sign-off run, DRC of the five drawn cells took 20 s, LVS 5 s,
extraction 5 s and the two layout faults 33 s. The same job unpinned, on
all eight cores of this machine and a clean clone of commit 6f8076e, whose
code equals 994f5a6, took 55 s in all. The benches' share of the plan's
estimate, 62 to 71 CPU minutes, is still to be measured.
