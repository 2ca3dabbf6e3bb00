Calibration
===========

The calibration loop picks a code for every 10 mV target from 0.5 to 1.2 V. It takes the lowest coarse level whose output with the medium and fine sections at full scale reaches the target, steps the medium bank down until the output with the fine string at zero falls below it, sets the fine bits by successive approximation, and repeats the fine search one medium level lower. camref/search.py plays the loop in one ngspice process for each corner point, and signoff runs it as the calibration bench.

The figures below come from one run of ``python -m camref.studies --out build/studies --write`` (``make studies``) on the block's schematic. This document is generated, so edit the generator and run it again.

Search against an exhaustive sweep
-----------------------------------

The sweep tries every coarse and medium level and runs a fine search at each. A level pair whose fine range lies more than two LSBs from the target is judged by its two end codes. The search agrees on a target when its error is no larger than the sweep's. The search looks at two medium levels of six, while the sweep can combine any medium level with the fine string, and 9 mV medium steps are not a whole number of 2 mV LSBs, so the sweep often finds a code a fraction of an LSB closer.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - Targets
     - Agreeing
     - Largest excess of the search (mV)
     - Largest error, search (mV)
     - Largest error, sweep (mV)
     - Codes simulated
   * - tt
     - 27
     - 71
     - 22
     - 1.079
     - 1.221
     - 0.607
     - 1597
   * - ss
     - -20
     - 71
     - 24
     - 0.966
     - 1.184
     - 0.527
     - 1396

The largest excess is at tt 27 C for 1.02 V, where the search ends 1.108 mV off (coarse 0 medium 5 fine 254) and the sweep 0.029 mV (coarse 1 medium 4 fine 60). Every target ends within the 3 mV of the coverage row either way, but by the measure above the search does not agree with the sweep on every target.

The 3-bit configuration
-----------------------

With a 3-bit fine string (the paper's width) and every other size unchanged, every one of the 192 codes was simulated at each corner point, and a target counts as reached when some code lies within 3 mV of it.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - Targets reached
     - Largest error (mV)
   * - tt
     - -20
     - 6 of 71
     - 229.0
   * - tt
     - 27
     - 7 of 71
     - 233.8
   * - tt
     - 85
     - 17 of 71
     - 185.0
   * - ss
     - -20
     - 6 of 71
     - 241.3
   * - ss
     - 27
     - 7 of 71
     - 244.9
   * - ss
     - 85
     - 11 of 71
     - 197.7
   * - ff
     - -20
     - 6 of 71
     - 257.4
   * - ff
     - 27
     - 7 of 71
     - 222.8
   * - ff
     - 85
     - 18 of 71
     - 172.3
   * - sf
     - -20
     - 6 of 71
     - 255.1
   * - sf
     - 27
     - 7 of 71
     - 215.7
   * - sf
     - 85
     - 16 of 71
     - 163.2
   * - fs
     - -20
     - 6 of 71
     - 249.2
   * - fs
     - 27
     - 7 of 71
     - 256.0
   * - fs
     - 85
     - 8 of 71
     - 209.6

The 3-bit configuration reaches at most 18 and at least 6 of the 71 targets (ff -20 C), so the block keeps the wider string.

Coverage at the coarse boundaries in mismatch
---------------------------------------------

The overlap between one coarse level's window and the next level's floor is sized for 3 sigma of mismatch. Each sample below is one draw of the kit's mismatch models (section tt_mm and so on, seeds 1 to 16), and the search runs for every target within 20 mV of a coarse floor.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - Samples
     - Searches
     - Largest error (mV)
     - Over 3 mV
   * - tt
     - 27
     - 16
     - 64
     - 1.115
     - 0
   * - fs
     - -20
     - 16
     - 64
     - 1.005
     - 0

