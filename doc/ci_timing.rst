CI timing
=========

Every step of .ci/run was timed with the shell's ``time`` on 2026-12-20, at commit a9b6f24, in two fresh clones under /work run side by side with an empty HOME, on this machine (8 cores of an AMD EPYC, 24 GiB). One clone ran under ``taskset -c 0,1`` (two cores), the other under ``taskset -c 2-7`` (six cores). Times are wall-clock seconds.

.. list-table::
   :header-rows: 1

   * - step
     - 6 cores (s)
     - 2 cores (s)
   * - fresh venv (python3 -m venv)
     - 4.2
     - 4.5
   * - make (install of requirements.txt, four cells through Magic, GDS and LEF, extraction, characterisation of enlat_bit, enlat_rport and enlat_pgen at tt and ss, Liberty and Verilog)
     - 306
     - 916
   * - make check (310 tests and 5 listed misses)
     - 131
     - 134
   * - signoff run signoff/enlat.toml
     - 104
     - 154
   * - whole .ci/run
     - 546
     - 1209

The generator's Liberty added about 7 minutes to ``make`` on two cores, against 477 s at commit ec786aa. On its own, the characterisation of enlat_pgen at tt and ss took 424 s of wall time and 820 s of CPU (13.7 core-minutes) under ``taskset -c 0,1``, in a run of enlat.characterise_pgen on the extracted cells of commit bd1387e. Most of it is the word: the four WE tables of nine bisections each and the two CLK width tables of three, each bisection twelve transients of the generator and eight bits with a 10 ps step, and the word bench's least-pulse deck once a corner. The arcs, pins and leakage of the generator alone take under a minute of it.

Characterisation is most of ``make``. It runs one ngspice process a core, with both corners and all three cells at once, and on many cores the longest table, a WE setup or hold table of the generator, sets the wall time. In the sign-off the word bench runs once at each of tt, ss and ff in the spec and logic checks and once more in the faults check, for generator_never_pulses. ``make check`` simulates parts of the word bench, two of the review's cases and the hand-written decks that check the Liberty. Those of the generator run the word bench's 1 GHz part at tt and ss and its least-pulse part at tt, and OpenSTA three times, which took ``make check`` from 75 s to 134 s on two cores. The circuit study (``make study``) and the kit comparison are not part of CI.

The block and the slice bench are not built yet, so their lines of the architecture's budget still stand, about 6 minutes for the block and 12 for the slice on two cores. With them the whole run on two cores comes to about 38 minutes, within the 60 minutes and the plan's 48. The generator alone costs 13.7 core-minutes of characterisation at tt and ss, more than three times the 4 a cell that the plan allows (design review A5), so the cheaper characterisation that the plan asks for before the last row cells has to take most of its cut there.
