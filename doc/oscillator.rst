Oscillator
==========

Sizing
------

The sizing step (``python -m camref.sizing.oscillator --out build/sizing/oscillator --write``, ``make oscillator-sizing``) ran on 35dc258. It simulates the cell's own netlist at the 21 corner points with the bench's transient and operating point, first with C_P of 26 x 26 um. The period is then C_P times the formula's slope plus two delays, and C_P is scaled so that the shortest and the longest period sit equally far inside 0.25 to 1 ms on a log scale. That gave a scale of 0.870 and C_P of 24.245 x 24.245 um, which the step simulated again at every point. The table below is that second pass.

V_R1 - V_R2 runs from 0.405 to 0.622 V, 0.78 to 1.19 times its value at tt 27 C, so the equal diodes were kept. The period runs from 0.375 to 0.667 ms and the formula ratio from 1.033 to 1.076. The delay a half period is 9.5 to 14.1 us, more than the plan's 6 us, although the formula ratio stays inside its row.

Delays are (period - formula) / 2, and the formula is 2 C_P (V_R1 - V_R2) / I_B with I_B the harmonic mean of the charge and discharge currents read from the ramps.

================= =============== ======== ======== ========== =========== ============= ===== =========== ==========
point             V_R1 - V_R2 (V) I_B (nA) C_P (pF) delay (us) period (ms) formula ratio duty  supply (nA) start (ms)
================= =============== ======== ======== ========== =========== ============= ===== =========== ==========
tt -20 C          0.5823          2.520    1.1902   11.09      0.5722      1.0403        0.489 8.96        0.5167
tt 27 C           0.5215          2.530    1.1902   12.32      0.5154      1.0502        0.491 9.22        0.4594
tt 85 C           0.4457          2.536    1.1902   13.65      0.4457      1.0652        0.492 9.58        0.3910
ss -20 C          0.6065          2.517    1.1902   9.51       0.5927      1.0331        0.488 8.86        0.5375
ss 27 C           0.5464          2.527    1.1902   12.15      0.5389      1.0472        0.491 9.13        0.4817
ss 85 C           0.4715          2.535    1.1902   13.50      0.4697      1.0610        0.492 9.48        0.4134
ff -20 C          0.5582          2.524    1.1902   11.25      0.5490      1.0427        0.489 9.05        0.4947
ff 27 C           0.4968          2.532    1.1902   12.44      0.4920      1.0532        0.491 9.33        0.4374
ff 85 C           0.4201          2.537    1.1902   13.82      0.4219      1.0701        0.492 9.70        0.3689
sf -20 C          0.5425          2.513    1.1902   10.81      0.5356      1.0421        0.488 9.10        0.4837
sf 27 C           0.4814          2.523    1.1902   12.21      0.4787      1.0538        0.490 9.40        0.4261
sf 85 C           0.4052          2.528    1.1902   13.77      0.4091      1.0722        0.491 9.82        0.3579
fs -20 C          0.6220          2.527    1.1902   11.00      0.6080      1.0375        0.490 8.83        0.5498
fs 27 C           0.5616          2.535    1.1902   12.48      0.5522      1.0474        0.491 9.08        0.4929
fs 85 C           0.4862          2.542    1.1902   13.59      0.4825      1.0597        0.493 9.39        0.4246
ss_res_high -20 C 0.6066          2.519    1.3375   11.40      0.6669      1.0354        0.489 8.87        0.6044
ss_res_high 27 C  0.5465          2.530    1.3375   12.69      0.6032      1.0439        0.491 9.12        0.5401
ss_res_high 85 C  0.4715          2.538    1.3375   14.08      0.5252      1.0566        0.492 9.47        0.4635
ff_res_low -20 C  0.5581          2.521    1.0511   10.69      0.4868      1.0459        0.489 9.06        0.4380
ff_res_low 27 C   0.4967          2.529    1.0511   11.96      0.4368      1.0579        0.490 9.34        0.3872
ff_res_low 85 C   0.4201          2.534    1.0511   13.19      0.3749      1.0757        0.492 9.72        0.3267
================= =============== ======== ======== ========== =========== ============= ===== =========== ==========
