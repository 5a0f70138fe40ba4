CI timing
=========

Every step of .ci/run was timed with the shell's ``time`` on 2026-12-19, at the commit that retired the width stand-in check, each run in a fresh clone with an empty HOME, on this machine (8 cores of an Intel Xeon at 2.00 GHz, 24 GiB). The two-core run was the same script under ``taskset -c 0,1``. Times are wall-clock seconds. These figures replace the architecture's estimate for the steps that exist now.

.. list-table::
   :header-rows: 1

   * - step
     - 8 cores (s)
     - 2 cores (s)
   * - install (pip, requirements.txt)
     - 2.9
     - 2.4
   * - make (four cells through Magic, GDS and LEF)
     - 2.7
     - 2.8
   * - make check (46 tests)
     - 3.5
     - 3.4
   * - signoff run signoff/enlat.toml
     - 18.1
     - 36.9
   * - whole .ci/run
     - 27.4
     - 45.5

Most of the sign-off time is KLayout's DRC deck, in the drc and abutment checks, which use every core they are given. The width goals are now judged inside the sign-off step, by its goals check, so there is no separate width step. Characterisation, the word bench, the block and the faults are not built yet, so their lines of the estimate still stand: about 16, 6 and 24 minutes on two cores. The whole run is far inside the 60 minutes on two cores.
