Block benches
=============

The block camref is simulated at a held code by the benches of ``camref/bench.py``, which signoff runs as commands on the block's netlist. Each bench holds gen_vss at 0 V and iout at 0.6 V through sources, so I_BIAS and iout are read as source currents, and a set code bit is driven from the supply. The strips of res_xhigh_po are lengthened or shortened by the tc1 and tc2 of the kit's model card before each run, because ngspice leaves them out of the strip's equation. Every operating point must be physical (I_BIAS inside 10 to 40 nA, vref below vdd and a positive supply current). A point that is not is solved once more by gmin stepping in the same ngspice process, the retry is printed, and a point still unphysical fails the bench. The core must then be in its on state, so a run that lands in the zero state fails instead of printing a small current.

The codes come from ``camref/codes.toml``, which ``make codes`` writes from the search at tt and 27 C:

.. list-table::
   :header-rows: 1

   * - Target (V)
     - Coarse
     - Medium
     - Fine
   * - 0.5
     - 0
     - 4
     - 45
   * - 1.2
     - 1
     - 3
     - 130

Every figure below comes from one ``signoff run signoff/camref.toml`` on the netlist extracted from the block's layout at commit 8bd410a, read back by ``python -m camref.block_report --write`` (``make block-report``). This document is generated, so edit the generator and run it again.

Calibration
-----------

The calibration bench runs the code search for all 71 targets at each corner point. Supply current and I_BIAS are taken at every picked code, the medium steps at every coarse code within headroom.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - Supply, most (nA)
     - I_BIAS (nA)
     - Coverage, worst (mV)
     - Medium step (mV)
   * - tt
     - -20
     - 60.0
     - 15.00 to 15.01
     - 0.353
     - 7.24 to 8.00
   * - tt
     - 27
     - 79.4
     - 19.85 to 19.85
     - 0.670
     - 8.21 to 9.01
   * - tt
     - 85
     - 109.6
     - 27.34 to 27.35
     - 0.364
     - 9.61 to 10.40
   * - ss
     - -20
     - 60.0
     - 14.99 to 15.00
     - 0.511
     - 7.27 to 7.67
   * - ss
     - 27
     - 79.4
     - 19.83 to 19.84
     - 0.462
     - 8.39 to 8.84
   * - ss
     - 85
     - 109.5
     - 27.31 to 27.33
     - 0.408
     - 9.58 to 10.42
   * - ff
     - -20
     - 60.1
     - 15.02 to 15.03
     - 0.654
     - 7.20 to 8.34
   * - ff
     - 27
     - 79.5
     - 19.87 to 19.87
     - 0.989
     - 8.18 to 9.34
   * - ff
     - 85
     - 109.7
     - 27.36 to 27.37
     - 0.485
     - 9.63 to 10.57
   * - sf
     - -20
     - 60.0
     - 14.99 to 15.00
     - 0.582
     - 7.20 to 8.43
   * - sf
     - 27
     - 79.4
     - 19.84 to 19.85
     - 0.904
     - 8.19 to 9.45
   * - sf
     - 85
     - 109.7
     - 27.33 to 27.35
     - 0.477
     - 9.67 to 10.70
   * - fs
     - -20
     - 60.1
     - 15.01 to 15.02
     - 0.438
     - 7.20 to 7.58
   * - fs
     - 27
     - 79.5
     - 19.86 to 19.86
     - 0.452
     - 8.31 to 8.86
   * - fs
     - 85
     - 109.6
     - 27.34 to 27.36
     - 0.412
     - 9.54 to 10.45
   * - ss_res_high
     - -20
     - 51.6
     - 12.89 to 12.90
     - 0.871
     - 7.25 to 7.63
   * - ss_res_high
     - 27
     - 68.7
     - 17.17 to 17.18
     - 0.497
     - 8.18 to 8.82
   * - ss_res_high
     - 85
     - 95.9
     - 23.91 to 23.93
     - 0.417
     - 9.56 to 10.39
   * - ff_res_low
     - -20
     - 71.6
     - 17.89 to 17.89
     - 0.699
     - 7.23 to 8.39
   * - ff_res_low
     - 27
     - 94.0
     - 23.48 to 23.49
     - 1.025
     - 8.21 to 9.39
   * - ff_res_low
     - 85
     - 128.2
     - 31.99 to 32.00
     - 0.407
     - 9.65 to 10.65
   * - fs_res_low
     - -20
     - 71.5
     - 17.88 to 17.89
     - 0.585
     - 7.24 to 7.64
   * - fs_res_low
     - 27
     - 93.9
     - 23.47 to 23.48
     - 0.553
     - 8.35 to 8.89
   * - fs_res_low
     - 85
     - 128.1
     - 31.97 to 31.99
     - 0.331
     - 9.57 to 10.48

Over the 24 points the supply current reaches 128.2 nA against 150 nA, I_BIAS stays within 12.89 to 32.00 nA against 10 to 40 nA, the worst target ends 1.02 mV off against 3 mV, and the medium steps lie between 7.20 and 10.70 mV against 6 to 14 mV.

Start-up
--------

vdd and every set code bit ramp from 0 V to 1.8 V in 10 us, from a circuit with no charge anywhere. Both codes run in one ngspice process, which alters the code sources between them. The final value is the operating point at the same code with the core on, and settle_ms is the last time after the ramp at which vref lies outside 1% of it. A run that never enters the band reports its length, 3 ms after the ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - Settling at 0.5 V (us)
     - Settling at 1.2 V (us)
   * - tt
     - -20
     - 41.9
     - 62.4
   * - tt
     - 27
     - 30.7
     - 59.7
   * - tt
     - 85
     - 31.4
     - 56.4
   * - ss
     - -20
     - 36.0
     - 63.5
   * - ss
     - 27
     - 31.7
     - 63.8
   * - ss
     - 85
     - 31.4
     - 54.2
   * - ff
     - -20
     - 39.2
     - 64.7
   * - ff
     - 27
     - 32.4
     - 52.5
   * - ff
     - 85
     - 28.7
     - 55.1
   * - sf
     - -20
     - 41.2
     - 61.4
   * - sf
     - 27
     - 33.2
     - 54.7
   * - sf
     - 85
     - 27.9
     - 51.7
   * - fs
     - -20
     - 36.1
     - 67.5
   * - fs
     - 27
     - 34.5
     - 54.3
   * - fs
     - 85
     - 26.7
     - 54.8
   * - ss_res_high
     - -20
     - 46.8
     - 73.2
   * - ss_res_high
     - 27
     - 42.3
     - 73.5
   * - ss_res_high
     - 85
     - 37.0
     - 64.5
   * - ff_res_low
     - -20
     - 33.4
     - 51.3
   * - ff_res_low
     - 27
     - 29.1
     - 48.2
   * - ff_res_low
     - 85
     - 26.0
     - 38.7
   * - fs_res_low
     - -20
     - 36.2
     - 51.5
   * - fs_res_low
     - 27
     - 28.8
     - 48.3
   * - fs_res_low
     - 85
     - 24.8
     - 46.3

The slowest start-up settles 73.5 us after the ramp against the 2 ms allowed.

Mismatch
--------

The mc bench runs one copy of the block a sample, 40 samples with seeds 1 to 40, at tt and 27 C and the code for 1.2 V. The reference's own characterisation draws its mismatch the other way, as 40 copies of the reference in one deck (seed 5), each copy with its own sample. Both are shown, the second run again by the generator.

.. list-table::
   :header-rows: 1

   * - Output
     - Block mean (nA)
     - Block sigma / mean (%)
     - Copies mean (nA)
     - Copies sigma / mean (%)
     - Mean difference (standard errors)
     - Ratio of sigma / mean
   * - A (I_BIAS)
     - 19.89
     - 2.05
     - 19.68
     - 1.81
     - +2.41
     - 1.13
   * - B (iout)
     - 19.92
     - 1.81
     - 19.66
     - 1.97
     - +3.02
     - 0.92

The two ways of drawing mismatch do not agree: the means differ by at most 3.0 standard errors and the ratio of the spreads lies between 0.92 and 1.13, where 40 samples estimate a sigma to about 11%. The block's outputs carry the tc put back at 27 C, which shortens the strips by 0.5% and raises the current by about as much.

Stretch rows
------------

Line sensitivity is the change of vref from 1.6 to 2.0 V, with the set code bits following the supply. Noise is the output noise of vref integrated from 0.1 to 10 Hz with no load. Drift is the box figure over -20, 27 and 85 C, with the strips' tc put back at each temperature. All three hold the code for 1.2 V and gate nothing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Line (mV/V)
     - Noise (uVrms)
     - Drift (ppm/C)
   * - tt
     - 23.0
     - 73.0
     - 790.4
   * - ss
     - 22.7
     - 73.3
     - 763.8
   * - ff
     - 23.2
     - 72.8
     - 818.2
   * - sf
     - 23.5
     - 73.0
     - 839.0
   * - fs
     - 22.3
     - 73.1
     - 746.4

Second simulations
------------------

Each kind of figure is checked once against a deck written without the bench's own code, at tt and 27 C, by the pytest tests in ``tests/test_bench.py``:

* settle_ms at the 1.2 V code against a plain transient with a 0.5 us step, read from its waveform (``test_settling_against_a_plain_transient``, within 20%);
* the line figure against a dc sweep of the supply with the set bits tied to vdd (``test_line_sensitivity_against_a_supply_sweep``, within 2%);
* the noise total against the integral of its own spectrum (``test_noise_total_against_its_own_spectrum``, within 3%);
* the drift figure against a temperature sweep of one operating point, both with the strips' tc left out because the sweep cannot temper them (``test_drift_against_a_temperature_sweep``, within 5%);
* the strip's tempered resistance at -20 and 85 C against 1 + tc1 (T - 25) + tc2 (T - 25)^2 (``tests/test_resistor_temperature.py``, within 1%).

The mismatch figures are checked against the reference's own run in the table above.
