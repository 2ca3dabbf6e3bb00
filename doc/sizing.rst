Sizing
======

The generator is a stack on gen_vss: the fine string of N_F binary res_xhigh_po segments, three coarse diodes and the medium bank of M_CS with five exponentially scaled parallel diodes. The reference sets I_BIAS and, through the same strip of res_xhigh_po, the fine LSB, so the LSB follows the reference over temperature. Every size below comes from equations (2) to (13) of the background-calibrated reference paper (Section III-A) with the weak-inversion parameters fitted at all 15 corner points, and the chosen sizes are then simulated as drawn at the 15 points.

Every figure in this document was made by one run of ``python -m camref.sizing --out build/sizing --write`` (``make sizing``), which also writes camref/sizes.toml. The file is generated, so edit the generator and run it again. A pytest test runs the sizing again on the simulation results kept in tests/cases/ (``make cases``) and compares the result with camref/sizes.toml.

Chosen sizes
------------

Sizes are W / L in um for one finger; a finger count means repeated instances.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Device
     - Size
     - Note
   * - Core pair, M1 and M2
     - 1 and 8 x 4 / 8
     - K = 8
   * - Core and output mirrors
     - 4 x 3.75 / 8 pfet
     - 120 um2 a device
   * - Reference resistor
     - 34 strips of 0.35 / 13.81
     - R_LSB 101.13 kOhm a strip
   * - Fine string
     - N_F = 8 bits, segment i of 2^i strips
     - 255 strips at full scale
   * - Fine switch
     - 0.42 / 0.15
     - one a segment
   * - Coarse diode
     - 6 x 4 / 1
     - 3 in series
   * - M_CS
     - 2 x 3.75 / 1
     - Omega = 1.2687
   * - P1
     - 2 x 2.685 / 1
     - W/L 5.370
   * - P2
     - 2 x 2.125 / 1
     - W/L 4.250
   * - P3
     - 3.295 / 1
     - W/L 3.295
   * - P4
     - 2.63 / 1
     - W/L 2.630
   * - P5
     - 2.08 / 1
     - W/L 2.080

Omega comes from equation (11) for a 9 mV step with the fitted slope of a 4 / 1 diode at tt and 27 C. The widths of P1 to P5 then follow from equations (9) and (10), scaled once more by their simulated current at a common V_GS, because narrow devices carry less current per square than the fit of a wide one predicts. M_CS is the narrowest that keeps V_M(0) at or below 0.49 V at every point with 5 mV to spare.

N_F and the coarse diode are chosen together. The window of each coarse level (fine and medium at full scale) must reach the next level's floor by a margin: 2 LSBs, plus the fall of the mismatch samples' mean I_BIAS below nominal times the fine range, plus 3 sigma of the fine range (I_BIAS and the string's own mismatch), the coarse V_T and M_CS's V_T. This must hold at the 15 corner points, each with the resistor at its nominal, low and high corner (45 cases). The hand model of Section III, body effect and the closed fine switches included, carries the I_BIAS of the reference as drawn at each case, and an LSB that scales with the drop across its resistor there; the first pair that tiles all 45 cases by hand is then simulated as the block camref itself and kept only if the block tiles them too. Pairs tried at N_F = 8, with the least spare and its case:

.. list-table::
   :header-rows: 1

   * - Coarse diode
     - Hand (mV)
     - Hand case
     - Block (mV)
     - Block case
   * - 2 / 1
     - -93.8
     - fs -20 C, low resistor
     - not simulated
     - -
   * - 4 / 1
     - -63.2
     - fs -20 C, low resistor
     - not simulated
     - -
   * - 2 x 4 / 1
     - -36.2
     - fs -20 C, low resistor
     - not simulated
     - -
   * - 3 x 4 / 1
     - -20.5
     - fs -20 C, low resistor
     - not simulated
     - -
   * - 4 x 4 / 1
     - -9.3
     - fs -20 C, low resistor
     - not simulated
     - -
   * - 5 x 4 / 1
     - -0.7
     - fs -20 C, low resistor
     - not simulated
     - -
   * - 6 x 4 / 1
     - 6.3
     - fs -20 C, low resistor
     - 2.9
     - fs -20 C, low resistor

N_F = 3: all 9 coarse diodes fall short by hand, the widest (8 x 4 / 1) by 477.2 mV at fs -20 C, low resistor.
N_F = 4: all 9 coarse diodes fall short by hand, the widest (8 x 4 / 1) by 460.7 mV at fs -20 C, low resistor.
N_F = 5: all 9 coarse diodes fall short by hand, the widest (8 x 4 / 1) by 427.9 mV at fs -20 C, low resistor.
N_F = 6: all 9 coarse diodes fall short by hand, the widest (8 x 4 / 1) by 363.0 mV at fs -20 C, low resistor.
N_F = 7: all 9 coarse diodes fall short by hand, the widest (8 x 4 / 1) by 234.4 mV at fs -20 C, low resistor.

A negative spare is a gap. A pair that fails by hand is not simulated. The coarse diode's width is raised before N_F, because the fine-short fault relies on N_F being the smallest width that tiles (design review S3): with the fine MSB clear, the block leaves a gap of 231.9 mV at fs -20 C, low resistor, and the sizing refuses sizes whose widest such gap is not over 6 mV.

Overlap: the hand model against the block
-----------------------------------------

I_BIAS by hand is I R = n v_th ln K, less the body rise of M2's source, with the strips' tc1 and tc2. The reference as drawn gives less at the slow-nfet points, and a lower I_BIAS shrinks the fine range (255 LSBs of I_BIAS R_LSB) more than it lowers the next floor. The sizing therefore carries the simulated I_BIAS of each case. The spread of I_BIAS was also larger than the hand sum of the fitted mismatch coefficients: 100 copies of the drawn reference (tt_mm at 27 C, seed 5, tc put back) give a sigma over mean of 1.93 % against 1.60 % by hand, and a mean 0.19 % below the nominal 19.85 nA. The margin takes the larger sigma (1.93 %) and the fall of the mean. The other parts of the block that the old window check left out (the closed fine switches at the floor, the off transmission gates of the coarse stack) are now in it, since the check simulates the block itself.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - Hand (nA)
     - Nominal R (nA)
     - Low R (nA)
     - High R (nA)
   * - tt
     - -20
     - 15.37
     - 15.01
     - 17.87
     - 12.91
   * - tt
     - 27
     - 20.00
     - 19.85
     - 23.47
     - 17.20
   * - tt
     - 85
     - 27.18
     - 27.35
     - 31.98
     - 23.95
   * - ss
     - -20
     - 15.38
     - 14.99
     - 17.86
     - 12.89
   * - ss
     - 27
     - 20.01
     - 19.84
     - 23.45
     - 17.18
   * - ss
     - 85
     - 27.20
     - 27.33
     - 31.95
     - 23.93
   * - ff
     - -20
     - 15.35
     - 15.02
     - 17.89
     - 12.92
   * - ff
     - 27
     - 19.99
     - 19.87
     - 23.49
     - 17.21
   * - ff
     - 85
     - 27.17
     - 27.37
     - 32.00
     - 23.96
   * - sf
     - -20
     - 15.36
     - 15.00
     - 17.86
     - 12.90
   * - sf
     - 27
     - 20.00
     - 19.84
     - 23.46
     - 17.19
   * - sf
     - 85
     - 27.18
     - 27.34
     - 31.97
     - 23.94
   * - fs
     - -20
     - 15.37
     - 15.02
     - 17.88
     - 12.91
   * - fs
     - 27
     - 20.00
     - 19.86
     - 23.48
     - 17.20
   * - fs
     - 85
     - 27.18
     - 27.36
     - 31.99
     - 23.95

Figures at the 15 corner points
-------------------------------

I_BIAS is the simulated output A of the reference at the nominal resistor and the LSB is I_BIAS times the tempered strip. V_M(0), the medium steps and the block's spare come from the block camref as drawn. Steps are listed for every coarse level whose top medium level stays at or below 1.4 V. The spare is the least, over the three resistor corners, of the amount by which a window passes the next floor beyond the margin, and the switch sum is (N_F - 2) R_on of the fine switch in LSBs.

ngspice drops the temperature coefficients of the kit's res_xhigh_po model, so every simulation here puts tc1 and tc2 of the strip's body back, and the hand figures carry them for the body and heads. They move I_BIAS over temperature but not the LSB, which is I_BIAS times the same strip.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - I_BIAS (nA)
     - LSB (mV)
     - V_M(0) (V)
     - Least step (mV)
     - Largest step (mV)
     - Margin (mV)
     - Spare, hand (mV)
     - Spare, block (mV)
     - Switch sum (LSB)
   * - tt
     - -20
     - 15.01
     - 1.70
     - 0.4047
     - 7.24
     - 8.00
     - 29.9
     - 41.8
     - 38.5
     - 0.149
   * - tt
     - 27
     - 19.85
     - 2.01
     - 0.3528
     - 8.21
     - 9.01
     - 35.1
     - 164.9
     - 164.9
     - 0.189
   * - tt
     - 85
     - 27.35
     - 2.39
     - 0.2920
     - 9.61
     - 10.40
     - 41.8
     - 158.2
     - 158.2
     - 0.248
   * - ss
     - -20
     - 14.99
     - 1.70
     - 0.4221
     - 7.27
     - 7.67
     - 29.9
     - 20.7
     - 17.3
     - 0.194
   * - ss
     - 27
     - 19.84
     - 2.01
     - 0.3703
     - 8.39
     - 8.84
     - 35.1
     - 164.9
     - 164.9
     - 0.249
   * - ss
     - 85
     - 27.33
     - 2.39
     - 0.3096
     - 9.58
     - 10.42
     - 41.8
     - 158.2
     - 158.2
     - 0.329
   * - ff
     - -20
     - 15.02
     - 1.70
     - 0.3872
     - 7.20
     - 8.34
     - 29.9
     - 62.8
     - 59.7
     - 0.122
   * - ff
     - 27
     - 19.87
     - 2.01
     - 0.3353
     - 8.18
     - 9.34
     - 35.2
     - 164.8
     - 164.8
     - 0.153
   * - ff
     - 85
     - 27.37
     - 2.40
     - 0.2745
     - 9.63
     - 10.57
     - 41.8
     - 158.2
     - 158.2
     - 0.199
   * - sf
     - -20
     - 15.00
     - 1.70
     - 0.3744
     - 7.20
     - 8.43
     - 29.9
     - 77.1
     - 74.2
     - 0.126
   * - sf
     - 27
     - 19.84
     - 2.01
     - 0.3225
     - 8.19
     - 9.45
     - 35.1
     - 164.9
     - 164.9
     - 0.160
   * - sf
     - 85
     - 27.34
     - 2.39
     - 0.2617
     - 9.67
     - 10.70
     - 41.8
     - 158.2
     - 158.2
     - 0.210
   * - fs
     - -20
     - 15.02
     - 1.70
     - 0.4349
     - 7.20
     - 7.58
     - 29.9
     - 6.3
     - 2.9
     - 0.185
   * - fs
     - 27
     - 19.86
     - 2.01
     - 0.3831
     - 8.31
     - 8.86
     - 35.2
     - 161.6
     - 158.8
     - 0.233
   * - fs
     - 85
     - 27.36
     - 2.40
     - 0.3224
     - 9.54
     - 10.45
     - 41.8
     - 158.2
     - 158.2
     - 0.303

The switch sum is taken with the switch's source at 0.35 V, above the highest LSB times the string's upper half, with the gate at 1.8 V.

Weak-inversion fit
------------------

Each diode-connected nfet_01v8 carries 2 to 40 nA. The slope S = n_n v_th is the least-squares slope of V_GS against ln I, and v_th is fitted from a vertical pnp (two emitter voltages at each temperature) as a line through absolute zero, so v_th is not assumed. V_TN is the model's threshold at 20 nA and I_SS the current a unit W/L at V_GS = V_TN. The body coefficient is the rise of V_GS with 0.6 V on the source (substrate at 0 V) divided by 0.6 V.

nfet_01v8 4 / 1 (coarse and bank unit):

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - n_n
     - v_th (mV)
     - V_TN (V)
     - I_SS (nA)
     - Body coefficient
   * - tt
     - -20
     - 1.471
     - 22.00
     - 0.6356
     - 769.50
     - 0.211
   * - tt
     - 27
     - 1.449
     - 26.09
     - 0.5943
     - 495.68
     - 0.215
   * - tt
     - 85
     - 1.436
     - 31.13
     - 0.5432
     - 327.16
     - 0.221
   * - ss
     - -20
     - 1.472
     - 22.00
     - 0.6515
     - 747.76
     - 0.211
   * - ss
     - 27
     - 1.450
     - 26.09
     - 0.6100
     - 481.35
     - 0.216
   * - ss
     - 85
     - 1.437
     - 31.13
     - 0.5588
     - 317.24
     - 0.222
   * - ff
     - -20
     - 1.471
     - 22.00
     - 0.6197
     - 791.63
     - 0.211
   * - ff
     - 27
     - 1.448
     - 26.09
     - 0.5785
     - 510.38
     - 0.215
   * - ff
     - 85
     - 1.435
     - 31.13
     - 0.5277
     - 337.44
     - 0.221
   * - sf
     - -20
     - 1.472
     - 22.00
     - 0.6059
     - 758.43
     - 0.210
   * - sf
     - 27
     - 1.449
     - 26.09
     - 0.5646
     - 490.56
     - 0.215
   * - sf
     - 85
     - 1.435
     - 31.13
     - 0.5136
     - 325.26
     - 0.221
   * - fs
     - -20
     - 1.471
     - 22.00
     - 0.6652
     - 779.35
     - 0.211
   * - fs
     - 27
     - 1.450
     - 26.09
     - 0.6239
     - 500.18
     - 0.216
   * - fs
     - 85
     - 1.437
     - 31.13
     - 0.5729
     - 328.82
     - 0.222

nfet_01v8 4 / 8 (core pair):

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - n_n
     - v_th (mV)
     - V_TN (V)
     - I_SS (nA)
     - Body coefficient
   * - tt
     - -20
     - 1.597
     - 22.00
     - 0.5777
     - 305.42
     - 0.216
   * - tt
     - 27
     - 1.568
     - 26.09
     - 0.5279
     - 209.88
     - 0.221
   * - tt
     - 85
     - 1.553
     - 31.13
     - 0.4664
     - 145.13
     - 0.227
   * - ss
     - -20
     - 1.598
     - 22.00
     - 0.5932
     - 300.95
     - 0.216
   * - ss
     - 27
     - 1.569
     - 26.09
     - 0.5434
     - 207.06
     - 0.221
   * - ss
     - 85
     - 1.554
     - 31.13
     - 0.4819
     - 143.34
     - 0.227
   * - ff
     - -20
     - 1.596
     - 22.00
     - 0.5623
     - 309.84
     - 0.216
   * - ff
     - 27
     - 1.567
     - 26.09
     - 0.5124
     - 212.66
     - 0.221
   * - ff
     - 85
     - 1.552
     - 31.13
     - 0.4509
     - 146.90
     - 0.227
   * - sf
     - -20
     - 1.596
     - 22.00
     - 0.5500
     - 305.20
     - 0.216
   * - sf
     - 27
     - 1.568
     - 26.09
     - 0.5002
     - 209.57
     - 0.221
   * - sf
     - 85
     - 1.553
     - 31.13
     - 0.4387
     - 144.80
     - 0.227
   * - fs
     - -20
     - 1.597
     - 22.00
     - 0.6054
     - 305.42
     - 0.216
   * - fs
     - 27
     - 1.568
     - 26.09
     - 0.5556
     - 210.05
     - 0.221
   * - fs
     - 85
     - 1.553
     - 31.13
     - 0.4941
     - 145.38
     - 0.227

Mismatch
--------

Pairs of like devices in the kit's tt_mm section at 27 C, 40 pairs with seed 11. A_VT is the pair sigma of V_GS times sqrt(W L / 2).

.. list-table::
   :header-rows: 1

   * - Device
     - Pair sigma (mV)
     - A_VT (mV um)
   * - nfet_01v8 4 / 8
     - 1.02
     - 4.08
   * - pfet_01v8 3.75 / 8
     - 1.35
     - 5.22
   * - nfet_01v8 4 / 1
     - 2.57
     - 3.64
   * - res_xhigh_po 0.35 / 10
     - 3.63 % of R
     - -

sigma over mean of I_BIAS comes to 1.60 % (0.87 % from the core pair of 32 um2 and 256 um2, 1.15 % from each mirror of 120 um2, and the resistor's share), against the 2 % that the mirror is sized for. This is a hand sum of the fitted coefficients; the mismatch run of the drawn reference gives 1.93 % (Overlap: the hand model against the block).
