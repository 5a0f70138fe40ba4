CI timing
=========

Every step of .ci/run was timed with the shell's ``time`` on 2026-12-20, in fresh clones under /work with an empty HOME, on this machine (8 cores of an Intel Xeon at 2.0 GHz, one thread a core, 24 GiB). The clone of commit b4987ed ran under ``taskset -c 4,5`` and the clone of commit bf0bf97 under ``taskset -c 0,1``, side by side for the last 24 minutes of the first. Times are wall-clock seconds. Both runs ended with SIGNOFF OPEN, the same open items (routed, logic's enlat_pgen/bench and the same nine rows of spec) and exit 0.

.. list-table::
   :header-rows: 1

   * - step
     - b4987ed, 2 cores (s)
     - bf0bf97, 2 cores (s)
   * - fresh venv (python3 -m venv)
     - 9
     - 7
   * - make (install of requirements.txt, four cells through Magic, GDS and LEF, extraction, characterisation, Liberty and Verilog)
     - 1803
     - 650
   * - make check
     - 560
     - 74
   * - signoff run signoff/enlat.toml
     - 1017
     - 493
   * - whole .ci/run
     - 3389
     - 1224

The two-core run of bf0bf97 takes 36% of that of b4987ed. ``make check`` ran 523 tests and 10 listed misses in 74 s. The CPU time of ``make`` fell from 57.9 to 20.6 core-minutes.

The all-core run of commit bf0bf97, in a fresh clone on all eight cores after the two runs above, also ended with SIGNOFF OPEN, the same open items and exit 0. ``make check`` gains little from more cores, because one test file, with most of the second simulations, takes most of its time.

.. list-table::
   :header-rows: 1

   * - step
     - bf0bf97, 8 cores (s)
   * - fresh venv
     - 9
   * - make
     - 273
   * - make check
     - 62
   * - signoff run
     - 223
   * - whole .ci/run
     - 566

Characterisation
----------------

The characteriser writes the CPU time of every ngspice process, user and system, beside its run and sums them by cell and corner in build/characterise/cpu.json. In the two-core run of bf0bf97:

.. list-table::
   :header-rows: 1

   * - runs
     - tt (s)
     - ss (s)
     - core-minutes
   * - enlat_bit
     - 173
     - 145
     - 5.3
   * - enlat_rport
     - 150
     - 132
     - 4.7
   * - enlat_pgen
     - 168
     - 171
     - 5.7
   * - word and timing bench parts (the bit's largest load at tt, ss and ff, the least pulse, and the runs that the tests read)
     - 118
     - 140
     - 4.7 with 26 s at ff

The three cells take 5.2 core-minutes a cell on average, against the 4 of the plan's section Sign-off and CI, and 6.8 with the word runs shared out among them. That budget is not met (listed miss C9 of the design review). Of the cells' 938 s, the arc tables take 572 s (the read port alone 279 s), the constraint and width searches 355 s and the pins and leakage 12 s. The arc tables are simulated as at b4987ed, with a 2 ps longest step, because their figures were to stay within 1%, and a 5 ps step moved some energies and slews by up to 4%. b4987ed did not record CPU time by cell. Its whole ``make`` took 57.9 core-minutes in the run above, almost all of it characterisation, which is about 19 core-minutes a cell.

What made it cheaper:

* Constraint searches stop at 1 ps or 5% of the value, start from a neighbour's result, place their edges as early as the searched value allows and run with a 5 ps step (bit) or 10 ps (word). The generator's word sets its PWL sources with ``alter`` and needs no ``reset``, which costs about 0.4 s a run for the word.
* The generator's WE setup and hold tables have two slews on each axis in place of three.
* The word and timing benches' parts that the characteriser needs run once a corner, and the tests read them from build/ in place of simulating them again.
* The release arc of the read port ends 4 ns after RWL falls in place of 8 ns, which gives the same figures.

Sign-off
--------

The word bench's WE setup and hold search and its search for the largest load on Q moved to the timing bench, which only the spec check runs. The logic check and the fault generator_never_pulses run the word bench alone. Both benches alter their spare bit's sources in place of resetting the word. In the two-core runs the spec, logic and faults checks took 550, 550 and 465 s at b4987ed and 370, 238 and 121 s at bf0bf97. The drawn checks and arcs, which are signoff's own, took 139 to 262 s each and ran beside them.

Budget
------

The block and the slice bench are not built yet. With five more characterised cells at today's cost (about 2.6 minutes of ``make`` each on two cores), and the block, its routed check and the slice at the plan's 6, 4 and 8 minutes, the two-core run would come to about 51 minutes, within the 60 minutes of the specification and near the plan's 52.
