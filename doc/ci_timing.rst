CI timing
=========

Every step of .ci/run was timed with the shell's ``time`` on 2026-12-20, at commit ec786aa, in two fresh clones under /work run side by side with an empty HOME, on this machine (8 cores of an AMD EPYC, 24 GiB). One clone ran under ``taskset -c 0,1`` (two cores), the other under ``taskset -c 2-7`` (six cores). Times are wall-clock seconds.

.. list-table::
   :header-rows: 1

   * - step
     - 6 cores (s)
     - 2 cores (s)
   * - fresh venv (python3 -m venv)
     - 4.1
     - 3.8
   * - make (install of requirements.txt, four cells through Magic, GDS and LEF, extraction, characterisation at tt and ss, Liberty and Verilog)
     - 193
     - 477
   * - make check (250 tests and 2 listed misses)
     - 72
     - 75
   * - signoff run signoff/enlat.toml
     - 86
     - 173
   * - whole .ci/run
     - 355
     - 729

The install of requirements.txt is now the first step of ``make``, into the fresh venv. On its own, ``make build/requirements.stamp`` in a new venv took 8.1 s and 7.3 s on two cores (two tries, pip downloading both packages each time). The tests of the install rule (tests/test_packages.py) make three venvs and take about 18 s of ``make check``.

Characterisation is most of ``make``. It runs one ngspice process a core, with the two corners and both cells at once, and on many cores the longest table, a setup or hold bisection of nine points, sets the wall time. In the sign-off the word bench runs once at each of tt, ss and ff in the spec and logic checks and once more in the faults check, for generator_never_pulses. ``make check`` simulates parts of the word bench, two of the review's cases and the two hand-written decks that check the Liberty. The circuit study (``make study``) and the kit comparison are not part of CI.

The block and the slice bench are not built yet, so their lines of the architecture's budget still stand, about 6 minutes for the block and 12 for the slice on two cores. The whole run on two cores, about 12 minutes, leaves room within the 60 minutes.
