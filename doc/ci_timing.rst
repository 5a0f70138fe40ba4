CI timing
=========

Every step of .ci/run was timed with the shell's ``time`` on 2026-12-20, at commit ecc04da, in two fresh clones under /work run side by side with an empty HOME, on this machine (8 cores of an AMD EPYC, 24 GiB). One clone ran under ``taskset -c 0,1`` (two cores), the other under ``taskset -c 2-7`` (six cores). Times are wall-clock seconds. Both runs ended with SIGNOFF OPEN and exit 0.

.. list-table::
   :header-rows: 1

   * - step
     - 6 cores (s)
     - 2 cores (s)
   * - fresh venv (python3 -m venv)
     - 3.5
     - 3.5
   * - make (install of requirements.txt, four cells through Magic, GDS and LEF, extraction, characterisation of enlat_bit, enlat_rport and enlat_pgen at tt and ss and of the largest load on Q at tt, ss and ff, Liberty and Verilog)
     - 359
     - 1036
   * - make check (360 tests and 7 listed misses)
     - 361
     - 285
   * - signoff run signoff/enlat.toml
     - 317
     - 562
   * - whole .ci/run
     - 1041
     - 1887

The two clones shared the machine, and ``make check`` runs one test at a time, so its six-core figure is no faster than the two-core one; it ran while the other clone characterised.

The driven word bench added 11 minutes to the two-core run against 1209 s at commit a9b6f24. The steps that it added were timed on their own under ``taskset -c 0,1`` on the extracted cells of commit ecc04da:

* The word bench at tt (``signoff sim signoff/enlat.toml word --corner tt``) took 119 s, one ngspice process, against about 45 s with ideal inputs. The setup and hold of WE (26 transients of 3.4 ns) and the search for the largest load on Q (24 transients of the spare bit) are most of the difference. The sign-off runs the bench at tt, ss and ff for the spec and logic checks, and once more in the faults check.
* The search for the largest load on Q at tt, ss and ff, as ``make lib`` runs it (the bench's 1 GHz part and its load search, three processes on two slots), took 78 s of wall time and 116 s of CPU.
* ``make check`` grew from 134 s to 285 s on two cores. The new tests run the bench's setup and hold part at tt and ss, its idle part at tt, a lone bit at 41 loads at ss, and the review's cases, which run the word twice at ss and its slews twice at tt.

Characterisation is most of ``make``. It runs one ngspice process a core, with both corners and all three cells at once, and on many cores the longest table, a WE setup or hold table of the generator, sets the wall time. The circuit study (``make study``) and the kit comparison are not part of CI.

The block and the slice bench are not built yet, so their lines of the architecture's budget still stand, about 6 minutes for the block and 12 for the slice on two cores. With them the whole run on two cores comes to about 50 minutes, within the 60 minutes but past the plan's 48 (design review A5). The generator's characterisation (13.7 core-minutes at tt and ss, at commit bd1387e) and the word bench's three corners are the places to cut, and the cheaper characterisation that the plan asks for before the last row cells has to take most of it.
