CI timing
=========

Every step of .ci/run was timed with the shell's ``time`` on 2026-12-20, at commit 2e22dd4, each run in a fresh clone under /work with an empty HOME, on this machine (8 cores of an Intel Xeon at 2.00 GHz, 24 GiB). The two-core run was the same script under ``taskset -c 0,1``, while a third clone ran on the other six cores. Times are wall-clock seconds. These figures replace the architecture's estimate for the steps that exist now.

.. list-table::
   :header-rows: 1

   * - step
     - 8 cores (s)
     - 2 cores (s)
   * - install (pip, requirements.txt)
     - 2.9
     - 3.5
   * - make (four cells through Magic, GDS and LEF, extraction, characterisation at tt and ss, Liberty and Verilog)
     - 241
     - 783
   * - make check (243 tests and 2 listed misses)
     - 94
     - 86
   * - signoff run signoff/enlat.toml
     - 165
     - 334
   * - whole .ci/run
     - 503
     - 1207

Characterisation is most of ``make``. It takes about 25 minutes of one core, and it runs one ngspice process a core, with the two corners and both cells at once. On eight cores the longest table, a setup or hold bisection of nine points, sets the wall time. In the sign-off the word bench runs once at each of tt, ss and ff in the spec and logic checks and once more in the faults check, for generator_never_pulses. ``make check`` simulates parts of the word bench, two of the review's cases and the two hand-written decks that check the Liberty. The circuit study (``make study``) and the kit comparison are not part of CI.

The block and the slice bench are not built yet, so their lines of the estimate still stand, about 6 minutes for the block on two cores. The whole run on two cores, about 20 minutes, leaves room within the 60 minutes.
