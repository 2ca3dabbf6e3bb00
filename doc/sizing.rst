Sizing
======

The generator is a stack on gen_vss: the fine string of N_F binary res_xhigh_po segments, three coarse diodes and the medium bank of M_CS with five exponentially scaled parallel diodes. The reference sets I_BIAS and, through the same strip of res_xhigh_po, the fine LSB, so the LSB follows the reference over temperature. Every size below comes from equations (2) to (13) of the background-calibrated reference paper (Section III-A) with the weak-inversion parameters fitted at all 15 corner points, and the chosen sizes are then simulated as drawn at the 15 points.

Every figure in this document was made by one run of ``python -m camref.sizing --out build/sizing --write`` (``make sizing``), which also writes camref/sizes.toml. The file is generated, so edit the generator and run it again. A pytest test runs the sizing again and compares the result with camref/sizes.toml.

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
     - 4 x 4 / 1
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

N_F and the coarse diode are chosen together. At every corner point the window of each coarse level (fine and medium at full scale) must reach the next level's floor by 2 LSBs plus 3 sigma of the fine range, the coarse and M_CS V_T and the string's own mismatch, body effect included. The first pair that tiles every point by hand is simulated as drawn and kept only if it tiles there too. Pairs tried:

.. list-table::
   :header-rows: 1

   * - N_F
     - Coarse diode
     - Least spare, hand (mV)
     - Least spare, simulated (mV)
   * - 3
     - 2 / 1
     - -585.2
     - not simulated
   * - 3
     - 4 / 1
     - -553.4
     - not simulated
   * - 3
     - 2 x 4 / 1
     - -525.5
     - not simulated
   * - 3
     - 4 x 4 / 1
     - -498.0
     - not simulated
   * - 4
     - 2 / 1
     - -568.2
     - not simulated
   * - 4
     - 4 / 1
     - -536.4
     - not simulated
   * - 4
     - 2 x 4 / 1
     - -508.5
     - not simulated
   * - 4
     - 4 x 4 / 1
     - -481.1
     - not simulated
   * - 5
     - 2 / 1
     - -534.3
     - not simulated
   * - 5
     - 4 / 1
     - -502.5
     - not simulated
   * - 5
     - 2 x 4 / 1
     - -474.7
     - not simulated
   * - 5
     - 4 x 4 / 1
     - -447.4
     - not simulated
   * - 6
     - 2 / 1
     - -467.0
     - not simulated
   * - 6
     - 4 / 1
     - -435.4
     - not simulated
   * - 6
     - 2 x 4 / 1
     - -407.8
     - not simulated
   * - 6
     - 4 x 4 / 1
     - -380.6
     - not simulated
   * - 7
     - 2 / 1
     - -333.7
     - not simulated
   * - 7
     - 4 / 1
     - -302.6
     - not simulated
   * - 7
     - 2 x 4 / 1
     - -275.3
     - not simulated
   * - 7
     - 4 x 4 / 1
     - -248.3
     - not simulated
   * - 8
     - 2 / 1
     - -74.2
     - not simulated
   * - 8
     - 4 / 1
     - -43.6
     - not simulated
   * - 8
     - 2 x 4 / 1
     - -16.5
     - not simulated
   * - 8
     - 4 x 4 / 1
     - 10.3
     - 7.1

A negative spare is a gap. A pair that fails by hand is not simulated.

Figures at the 15 corner points
-------------------------------

I_BIAS and the LSB are from the hand model of the reference (I R = n v_th ln K, less the body rise of M2's source). V_M(0), the medium steps and the spare come from the simulation of the drawn sections carrying that I_BIAS. Steps are listed for every coarse level whose top medium level stays at or below 1.4 V. The spare is the least amount by which a window passes the next floor beyond the margin, and the switch sum is (N_F - 2) R_on of the fine switch in LSBs.

ngspice drops the temperature coefficients of the kit's res_xhigh_po model, so the sizing puts tc1 and tc2 of the strip's body and heads back by hand. They move I_BIAS over temperature but not the LSB, which is I_BIAS times the same strip.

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
     - Spare, simulated (mV)
     - Switch sum (LSB)
   * - tt
     - -20
     - 15.37
     - 1.74
     - 0.4051
     - 7.24
     - 8.01
     - 25.5
     - 45.9
     - 42.8
     - 0.149
   * - tt
     - 27
     - 20.00
     - 2.02
     - 0.3525
     - 8.19
     - 9.02
     - 29.4
     - 170.6
     - 170.6
     - 0.189
   * - tt
     - 85
     - 27.18
     - 2.38
     - 0.2910
     - 9.58
     - 10.40
     - 34.5
     - 165.5
     - 165.5
     - 0.248
   * - ss
     - -20
     - 15.38
     - 1.74
     - 0.4225
     - 7.27
     - 7.69
     - 25.5
     - 25.7
     - 22.5
     - 0.194
   * - ss
     - 27
     - 20.01
     - 2.02
     - 0.3700
     - 8.39
     - 8.84
     - 29.5
     - 170.5
     - 170.5
     - 0.249
   * - ss
     - 85
     - 27.20
     - 2.38
     - 0.3084
     - 9.56
     - 10.43
     - 34.5
     - 165.5
     - 165.5
     - 0.329
   * - ff
     - -20
     - 15.35
     - 1.74
     - 0.3876
     - 7.19
     - 8.35
     - 25.5
     - 66.1
     - 63.1
     - 0.122
   * - ff
     - 27
     - 19.99
     - 2.02
     - 0.3351
     - 8.16
     - 9.34
     - 29.4
     - 170.6
     - 170.6
     - 0.153
   * - ff
     - 85
     - 27.17
     - 2.38
     - 0.2737
     - 9.61
     - 10.58
     - 34.5
     - 165.5
     - 165.5
     - 0.199
   * - sf
     - -20
     - 15.36
     - 1.74
     - 0.3749
     - 7.20
     - 8.45
     - 25.5
     - 81.4
     - 78.6
     - 0.126
   * - sf
     - 27
     - 20.00
     - 2.02
     - 0.3224
     - 8.17
     - 9.45
     - 29.4
     - 170.6
     - 170.6
     - 0.160
   * - sf
     - 85
     - 27.18
     - 2.38
     - 0.2609
     - 9.65
     - 10.71
     - 34.5
     - 165.5
     - 165.5
     - 0.210
   * - fs
     - -20
     - 15.37
     - 1.74
     - 0.4353
     - 7.21
     - 7.60
     - 25.5
     - 10.3
     - 7.1
     - 0.185
   * - fs
     - 27
     - 20.00
     - 2.02
     - 0.3828
     - 8.31
     - 8.86
     - 29.4
     - 158.1
     - 155.3
     - 0.233
   * - fs
     - 85
     - 27.18
     - 2.38
     - 0.3212
     - 9.52
     - 10.45
     - 34.5
     - 165.5
     - 165.5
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

sigma over mean of I_BIAS comes to 1.60 % (0.87 % from the core pair of 32 um2 and 256 um2, 1.15 % from each mirror of 120 um2, and the resistor's share), against the 2 % that the mirror is sized for. This is a hand sum of the fitted coefficients, not a mismatch simulation of the reference.
