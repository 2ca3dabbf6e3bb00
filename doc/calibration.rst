Calibration
===========

The calibration bench picks a code for every 10 mV target from 0.5 to 1.2 V at one corner point, in one ngspice process (camref/search.py). It reads the floor of every coarse and medium window within headroom, fits each window that reaches a target as a cubic in the fine code with one offset for each fine bit shared by every window, predicts each target's code in every window, and checks the windows in the order of their predicted error, one operating point each, reading a neighbour only where a check shows it closer. Checking stops at the first window that cannot beat the best reading by more than the fit's error less 0.1 mV. Once every target is checked, the targets run again with the fit's final error, and each reads its first skipped window once where its prediction lies within 0.1 mV of the best reading. signoff runs the bench at every corner point.

The on-chip loop of the background-calibrated reference paper walks coarse, medium and fine in turn with its comparator. The bench can read any code, so it fits the generator instead, and the sweep below holds it to the best code of every window.

The figures below come from one run of ``python -m camref.studies --out build/studies --write`` (``make studies``) on the block's schematic at commit 3950567. This document is generated, so edit the generator and run it again.

Search against an exhaustive sweep
-----------------------------------

The sweep tries every coarse and medium level and runs a fine search at each. A level pair whose fine range lies more than two LSBs from the target is judged by its two end codes. Its fine search interpolates between the closest codes read on either side of the target, so it assumes a monotone string. The search agrees on a target when its error is no larger than the sweep's. The aim is a search within 0.1 mV of the sweep on every target. A target's codes are the readings that its checks took, so most targets cost none or one beyond the fit's.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - Targets
     - Agreeing
     - Within 0.1 mV
     - Largest excess of the search (mV)
     - Largest error, search (mV)
     - Largest error, sweep (mV)
     - Most codes a search
     - Searches over 25 codes
   * - tt
     - 27
     - 71
     - 69
     - 71
     - 0.006
     - 0.677
     - 0.677
     - 3
     - 0
   * - ss
     - -20
     - 71
     - 70
     - 71
     - 0.011
     - 0.512
     - 0.512
     - 2
     - 0
   * - fs
     - -20
     - 71
     - 70
     - 71
     - 0.003
     - 0.581
     - 0.581
     - 2
     - 0

The largest excess is at ss -20 C for 1.12 V, where the search ends 0.107 mV off (coarse 1 medium 4 fine 60) and the sweep 0.096 mV (coarse 1 medium 5 fine 57). Every target ends within the 3 mV of the coverage row either way, but by the measure above the search does not agree with the sweep on every target.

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
     - 243.7
   * - tt
     - 27
     - 7 of 71
     - 226.2
   * - tt
     - 85
     - 18 of 71
     - 178.7
   * - ss
     - -20
     - 6 of 71
     - 228.3
   * - ss
     - 27
     - 7 of 71
     - 237.4
   * - ss
     - 85
     - 14 of 71
     - 190.8
   * - ff
     - -20
     - 6 of 71
     - 250.5
   * - ff
     - 27
     - 7 of 71
     - 215.1
   * - ff
     - 85
     - 17 of 71
     - 166.7
   * - sf
     - -20
     - 6 of 71
     - 242.4
   * - sf
     - 27
     - 8 of 71
     - 203.5
   * - sf
     - 85
     - 17 of 71
     - 157.2
   * - fs
     - -20
     - 6 of 71
     - 236.2
   * - fs
     - 27
     - 7 of 71
     - 243.6
   * - fs
     - 85
     - 9 of 71
     - 197.0

The 3-bit configuration reaches at most 18 and at least 6 of the 71 targets (ff -20 C), so the block keeps the wider string.

Coverage at the coarse boundaries in mismatch
---------------------------------------------

The overlap between one coarse level's window and the next level's floor is sized for 3 sigma of mismatch (Sizing). Each sample below is one draw of the kit's mismatch models at the case's corner, with the resistor at the case's corner and the strips' tc put back, seeds 1 to 16. The search runs for every target within 20 mV of a coarse floor. The overlap of a crossing is the top of one coarse level (medium and fine at full scale) less the floor of the next; a negative overlap is a gap.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - Resistor
     - Samples
     - Searches
     - Largest error (mV)
     - Over 3 mV
     - Least overlap (mV)
     - Mean (mV)
     - sd (mV)
   * - tt
     - 27
     - nominal
     - 16
     - 64
     - 0.825
     - 0
     - 215.9
     - 236.5
     - 12.4
   * - fs
     - -20
     - nominal
     - 16
     - 64
     - 0.589
     - 0
     - 18.7
     - 38.2
     - 12.1
   * - fs
     - -20
     - low
     - 16
     - 64
     - 0.511
     - 0
     - 15.4
     - 35.1
     - 12.2
   * - fs
     - -20
     - high
     - 16
     - 64
     - 0.479
     - 0
     - 21.7
     - 41.0
     - 12.0
   * - ff
     - 85
     - low
     - 16
     - 128
     - 0.721
     - 0
     - 431.9
     - 454.7
     - 13.1
   * - ff
     - 85
     - high
     - 16
     - 128
     - 0.525
     - 0
     - 441.8
     - 464.7
     - 13.2


The narrowest crossing of every sample, in mV, with its lower coarse level:

.. list-table::
   :header-rows: 1

   * - Seed
     - tt 27 C, nominal
     - fs -20 C, nominal
     - fs -20 C, low
     - fs -20 C, high
     - ff 85 C, low
     - ff 85 C, high
   * - 1
     - 229.5 (0)
     - 31.3 (0)
     - 28.1 (0)
     - 34.1 (0)
     - 447.6 (0)
     - 457.7 (0)
   * - 2
     - 230.3 (0)
     - 32.0 (0)
     - 28.8 (0)
     - 34.9 (0)
     - 448.2 (0)
     - 458.2 (0)
   * - 3
     - 235.6 (0)
     - 37.8 (0)
     - 34.7 (0)
     - 40.6 (0)
     - 453.3 (0)
     - 463.5 (0)
   * - 4
     - 257.3 (0)
     - 58.4 (0)
     - 55.4 (0)
     - 61.1 (0)
     - 476.7 (0)
     - 487.0 (0)
   * - 5
     - 227.9 (0)
     - 30.1 (0)
     - 26.8 (0)
     - 33.0 (0)
     - 445.0 (0)
     - 454.9 (0)
   * - 6
     - 223.5 (0)
     - 25.3 (0)
     - 22.0 (0)
     - 28.1 (0)
     - 441.1 (0)
     - 451.0 (0)
   * - 7
     - 242.8 (0)
     - 44.4 (0)
     - 41.3 (0)
     - 47.2 (0)
     - 461.2 (0)
     - 471.3 (0)
   * - 8
     - 240.8 (0)
     - 42.6 (0)
     - 39.5 (0)
     - 45.4 (0)
     - 459.0 (0)
     - 469.1 (0)
   * - 9
     - 226.4 (0)
     - 28.5 (0)
     - 25.3 (0)
     - 31.4 (0)
     - 443.5 (0)
     - 453.5 (0)
   * - 10
     - 245.5 (0)
     - 46.7 (0)
     - 43.6 (0)
     - 49.4 (0)
     - 464.5 (0)
     - 474.7 (0)
   * - 11
     - 235.8 (0)
     - 37.3 (0)
     - 34.2 (0)
     - 40.1 (0)
     - 454.3 (0)
     - 464.4 (0)
   * - 12
     - 215.9 (0)
     - 18.7 (0)
     - 15.4 (0)
     - 21.7 (0)
     - 431.9 (0)
     - 441.8 (0)
   * - 13
     - 234.2 (0)
     - 35.1 (0)
     - 32.0 (0)
     - 37.9 (0)
     - 453.2 (0)
     - 463.3 (0)
   * - 14
     - 255.7 (0)
     - 57.2 (0)
     - 54.2 (0)
     - 59.9 (0)
     - 474.7 (0)
     - 484.9 (0)
   * - 15
     - 256.6 (0)
     - 58.0 (0)
     - 55.0 (0)
     - 60.8 (0)
     - 475.4 (0)
     - 485.5 (0)
   * - 16
     - 226.8 (0)
     - 28.1 (0)
     - 24.9 (0)
     - 30.9 (0)
     - 445.2 (0)
     - 455.3 (0)

After extraction of the generator
---------------------------------

The generator's layout adds wiring capacitance and the leakage of its drawn diffusions to the string. To see what that does to the search, the search ran on a netlist that joins the schematic reference to the generator extracted from its layout (``signoff extract signoff/camref.toml generator``), for all 71 targets at three points, once with the schematic generator and once with the extracted one. The figures below are the extracted run's, and the moves are extracted less schematic, over every medium step within headroom and every coarse window's floor and top. A window may move by two LSBs, the fixed part of the window margin in the document Sizing, and a step by its distance to the nearer step limit. They come from one run of ``python -m camref.extracted_generator --out build/extracted_generator --write`` on the layout of commit b865941.

.. list-table::
   :header-rows: 1

   * - Point
     - Worst error (mV)
     - Medium steps (mV)
     - I_BIAS (nA)
     - Supply (nA)
     - Step move (mV)
     - Window move (mV)
     - Two LSBs (mV)
   * - tt 27
     - 0.67
     - 8.21 to 9.01
     - 19.85 to 19.85
     - 79.4
     - 0.000
     - 0.018
     - 4.91
   * - ss -20
     - 0.51
     - 7.27 to 7.67
     - 14.99 to 15.00
     - 60.0
     - 0.000
     - 0.025
     - 4.16
   * - ff 85
     - 0.33
     - 9.63 to 10.57
     - 27.32 to 27.33
     - 109.6
     - 0.001
     - 1.224
     - 5.87

Every figure meets its row and every move stays inside its margin.

Margins after extraction
------------------------

Each binding row's worst figure on the netlist that Magic extracts from camref's layout, at the 24 corner points (the mismatch rows at tt and 27 C), and its room to the nearer limit as a share of the row's window: from min to max, or from zero to a one-sided limit. The worst figure is the one with the least room. The figures come from one ``signoff run signoff/camref.toml`` on commit 8bd410a, read back by ``python -m camref.margins --write``.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - Limit
     - Worst
     - Where
     - Room
     - Room (% of window)
   * - supply_current
     - nA
     - at most 150
     - 128.2
     - ff_res_low temp=85
     - 21.76
     - 14.5
   * - bias_current
     - nA
     - 10 to 40
     - 12.89
     - ss_res_high temp=-20
     - 2.888
     - 9.6
   * - coverage
     - mV
     - at most 3
     - 1.025
     - ff_res_low temp=27
     - 1.975
     - 65.8
   * - medium_step
     - mV
     - 6 to 14
     - 7.196
     - ff temp=-20
     - 1.196
     - 15.0
   * - startup
     - ms
     - at most 2
     - 0.07354
     - ss_res_high temp=27
     - 1.926
     - 96.3
   * - mismatch_bias
     - 1
     - at most 0.03
     - 0.02047
     - tt, sigma/mean of 40 samples
     - 0.009531
     - 31.8
   * - mismatch_out
     - 1
     - at most 0.03
     - 0.01805
     - tt, sigma/mean of 40 samples
     - 0.01195
     - 39.8

Every binding row with a figure is met. The least room is bias_current's, 9.6% of its window.

Row model_error has no figure in this run and stands on the pending list: the behavioural model and its bench are not built yet.

Row model_error_unfitted has no figure in this run and stands on the pending list: the behavioural model and its bench are not built yet.

Wire resistance
---------------

signoff signs camref off on the netlist that Magic extracts with wiring capacitance only. Extracted with wire resistance as well, camref gives 36150 resistors and 5487 capacitors, and an operating point took at least 8.3 s (the mean over the codes read, the first operating point included), so the calibration bench, which reads 144 codes or more at each corner point, would take at least 20 minutes at each corner point, 8 hours for the 24, or 1.0 hours on 8 cores, where CI has an hour in all. This study reads both netlists at the lowest code, the codes picked for 0.5 V and 1.2 V and the highest code. The currents are tens of nanoamps, so the wires drop microvolts. The figures come from one run of ``python -m camref.wire_resistance --out build/wire_resistance --write`` on commit dd70025.

.. list-table::
   :header-rows: 1

   * - Point
     - Largest vref move (uV)
     - Largest I_BIAS move (%)
     - Operating point, C only (s)
     - Operating point, RC (s)
   * - tt 27
     - 102.5
     - 0.047
     - 1.95
     - 9.1
   * - ss -20
     - 77.0
     - 0.042
     - 2.04
     - 8.3
   * - ff 85
     - 142.8
     - 0.055
     - 1.75
     - 8.6

vref moves at most 142.8 uV, under a tenth of an LSB (0.29 mV).
