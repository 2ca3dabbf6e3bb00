Oscillator
==========

The oscillator is the low-frequency clock that sets camref's recalibration period, after Section
IV-B of the ultra-low-power programmable voltage reference paper. A MIM capacitor C_P is charged
by a pfet current I_B until its voltage reaches V_R1, then discharged by an nfet current I_B until
it falls to V_R2, so the period is t = 2 C_P (V_R1 - V_R2) / I_B. The whole cell runs from one bias
input, ib, which a sink of the bias tree pulls at 20 nA, and it draws about 9 nA from vdd on top
of that.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.8 V
   * - vss
     - supply
     - ground, the substrate and C_P's bottom plate
   * - ib
     - input
     - bias, a pfet diode to vdd whose current is sunk from the pin (20 nA)
   * - clk
     - output
     - square wave at vdd levels, low while C_P charges and high while it discharges

The subcircuit's ports are in the order ``vdd vss ib clk``.

How it works
------------

The ib diode (MBP, eight unit pfets of 1/4 um) sets V_BP. Every other pfet on V_BP is one or more
of the same unit, so each carries a multiple of ib / 8 = 2.5 nA. One unit (MPR) feeds a stack of
two equal nfet diodes (MR1 over MBN, 1/4 um each). The bottom diode's gate is V_BN, which biases
every nfet current source, and its drain is also V_R2. The top of the stack is V_R1, one diode
drop plus body effect higher, about 0.95 V against 0.42 V at tt 27 C. The stack is therefore the
reference and the input of the discharge mirror at once.

C_P (XCP, top plate on cp) is charged by MPC, one pfet unit, through the switch MSC while clk is
low, and discharged by MND, one nfet unit on V_BN, through MSD while clk is high. Both currents
are ib / 8 to the mirrors' accuracy, so the duty cycle sits near one half. Two transmission gates
(MT1N with MT1P, MT2N with MT2P) pass V_R1 to the comparator's reference input while clk is low
and V_R2 while it is high. The change of reference at every edge is itself the hysteresis that
keeps the loop from chattering.

The comparator is a five-transistor amplifier: an nfet pair (MC1 on cp, MC2 on ref) with a
pfet mirror load and a tail (MCT) of ib / 4 on V_BN. Its output out1 rises once cp passes ref.
We made the input pair wide (2 x 2/1 um) so that its gate-source voltage at 2.5 nA is well below
V_BN. The tail then keeps enough drain voltage when the reference is V_R2, which is the lowest
input the pair ever sees.

Two current-starved inverters turn out1 into clkb and clk. Their pull-ups are limited by pfets on
V_BP, so an inverter can draw at most that current even while its input crosses mid-supply
slowly, and nothing in the cell draws a static current beyond the stack, the comparator and the
charge source. Note that the first stage's pull-up limit (four units, 10 nA) is twice its
pull-down limit (two nfet units on V_BN). The comparator's low level is its tail node, which
follows the reference and is about 0.45 V while C_P nears V_R1, so a stage whose threshold sat
near an nfet threshold drifted there. The second stage has no pull-down limit. V_BN comes up last
at power-up, and with a limited pull-down clk glitched high just after the supply ramp.

The comparator and the two stages delay every turn of the ramp. C_P overshoots V_R1 or V_R2 by
that delay times the ramp's slope and then needs as long again to ramp back, so each turn adds
twice its delay to the period, which comes out 3 to 8% longer than the formula. At tt 27 C the
waveforms give 5.4 us from cp crossing V_R1 to clk rising and 6.2 us from cp crossing V_R2 to clk
falling, most of it the comparator's output slewing towards the first stage's threshold. Read
from the period, the delay at a turn is 4.8 to 7.0 us and exceeds its 6 us budget at 13 of the 21
points (see Sizing). On the schematic the period_formula row still holds at every point, with the largest ratio
1.076 at ff_res_low and 85 C against the 1.1 limit. A tail of ib / 2 brought the delay down to
about 5.3 us at that point but raised the supply to 13.5 to 14.5 nA, too close to its 15 nA row,
so the tail stays at ib / 4.

Supply budget
-------------

The branch budget is below, with the figures measured on the schematic. The bench reads
only the total from vdd, so the stack, the comparator and the logic are not measured one by one.
The total lands close to the budget.

.. list-table::
   :header-rows: 1

   * - Branch
     - Plan (nA)
     - Measured
   * - reference stack and discharge mirror input, ib / 8
     - 2.5
     - not read on its own; the discharge current that it mirrors is 2.56 to 2.57 nA
   * - comparator tail, ib / 4
     - 5
     - not read on its own
   * - charge source, on half the time
     - 1.25
     - 2.47 to 2.52 nA while on, with clk low 0.507 to 0.512 of the time
   * - starved stages and logic
     - below 0.5
     - not read on its own
   * - total from vdd, ib excluded
     - about 9.3
     - 8.83 to 9.82 nA at the 21 points, 9.22 nA at tt 27 C

The bench
---------

The ``osc`` bench (``python3 -m camref.oscillator_bench osc``) sinks 20 nA from ib and ramps the
supply and the sink together from 0 to their final values in 10 us. It then runs a 4.3 ms
transient, which covers a start at the 2 ms limit followed by two periods at the 1 ms limit. The
bench finds the rising and falling edges of clk at half the supply and prints the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - period_ms
     - the time from the first to the third rising edge, halved
   * - formula_ratio
     - period_ms over 2 C_P (V_R1 - V_R2) / I_B, all from the same run
   * - duty
     - the time clk is high over the same two periods
   * - supply_na
     - the mean vdd current over the same two periods, less the mean current sunk from ib
   * - start_ms
     - the time from the end of the ramp to the first rising edge

V_R1 and V_R2 are the means of vr1 and vbn over the two periods. C_P is the drawn rectangle read
from the netlist, with the kit's area density and width correction at the run's corner (2.0, 2.23
and 1.78 fF/um2 at the nominal, high and low capacitor corners). The charge and discharge currents
are C_P times the slopes of cp in the middle half of each ramp, and I_B is their harmonic mean,
which gives the formula's period from both halves even when the two currents differ. Note that
C_P cancels in the ratio this way, so period_formula checks the delays and the swing against
V_R1 - V_R2, while the period row checks C_P. We first read the charge current from the supply,
but the comparator's own current changes within each half period and hid it.

Where clk has fewer than two rising edges, the bench prints the run's length (4.3 ms) as the period
and the start, so a stopped oscillator fails those rows. Where C_P does not ramp up and down
between the edges, it prints the other figures and leaves out formula_ratio, which then fails.
The deck integrates with Gear's method. With the default trapezoidal rule, clk rang past the
supply at its fast edges and crossed mid-supply twice at three of the 21 points.

A run costs about 3.6 core-seconds on this host (21 points in 75 core-seconds, 3 at a time), so
the 21 points of the specification take under 2 core-minutes on the schematic.

Faults
------

Both faults are planted in the cell's device list, from which the netlist and the layout are
drawn, so lvs still passes and only simulation can catch them.

.. list-table::
   :header-rows: 1

   * - Fault
     - What it does
     - Result at tt 27 C on the schematic
   * - discharge_open
     - the discharge switch's source on a net of its own
     - clk rises once and stays high, period_ms 4.3 (the run's length)
   * - references_swapped
     - V_R1 and V_R2 exchanged at the selecting gates
     - the loop chatters near V_R2, period_ms 0.0042

Both must fail spec:period. The slow tests run each one with the bench on the patched schematic
at tt 27 C, last on 58caa67; signoff's own fault check has not run them yet.

Results
-------

The Sizing section below is the schematic result at every corner point. Every row holds at all
21 points: the period is 0.375 to 0.667 ms, the formula ratio 1.033 to 1.076, the duty 0.488 to
0.493, the supply 8.83 to 9.82 nA and the start 0.327 to 0.604 ms. ``signoff sim
signoff/oscillator.toml osc --schematic`` on a9bfd89 gave the same figures to the printed digits
at tt, ss_res_high and ff_res_low, each at -20, 27 and 85 C.

After extraction, in the whole ``signoff run signoff/oscillator.toml`` on c1e6857, every row but
one holds at the 21 points and both faults fail spec:period. period_formula does not hold: the
extracted wiring on the comparator's and the stages' nodes lengthens every turn of the ramp, and
the ratio rises to 1.085 to 1.178, over 1.1 at 17 of 21 points. It stands in signoff/pending
with that figure.

.. list-table::
   :header-rows: 1

   * - Row
     - Least
     - Greatest
     - Limit
     - Status
   * - period_formula
     - 1.0854
     - 1.1781 (ff_res_low 85 C)
     - 0.9 to 1.1
     - missed
   * - period (ms)
     - 0.42043 (ff_res_low 85 C)
     - 0.71284
     - 0.25 to 1
     - met
   * - duty
     - 0.48492 (sf -20 C)
     - 0.4898
     - 0.45 to 0.55
     - met
   * - supply (nA)
     - 9.0431
     - 10.165 (sf 85 C)
     - at most 15
     - met
   * - start (ms)
     - 0.3463
     - 0.62536 (ss_res_high -20 C)
     - at most 2
     - met
   * - area (um2)
     - 7604.3
     - 7604.3
     - printed
     - measured

The mend is a comparator delay below 6 us a half period, by hysteresis from clk
or a faster first stage within the supply budget. A tail of ib / 2 brought the delay to about
5.3 us on the schematic but the supply to 13.5 to 14.5 nA, and doubling the stages' current
limits broke the -20 C points, so neither was kept.

The hand check at tt 27 C, which the tests repeat from the bench's case file, takes C_P = 2 fF/um2 x (24.245 +
0.15 um)^2 = 1.190 pF, V_R1 - V_R2 = 0.5215 V from the bench and I_B = ib / 8 = 2.5 nA, which
gives 2 x 1.190 pF x 0.5215 V / 2.5 nA = 0.4966 ms against 0.5154 ms simulated. The difference is
the turn delays above and the 1.2% by which the measured I_B exceeds ib / 8.

Sizing
------

The sizing step (``python -m camref.sizing.oscillator --out build/sizing/oscillator --write``, ``make oscillator-sizing``) ran on ae55021. It simulates the cell's own netlist at the 21 corner points with the bench's transient and operating point, first with C_P of 24.245 x 24.245 um. The period is then C_P times the formula's slope plus four turn delays, and C_P is scaled so that the shortest and the longest period sit equally far inside 0.25 to 1 ms on a log scale. That gave a scale of 1.000 and C_P of 24.245 x 24.245 um, which the step simulated again at every point. The table below is that second pass.

V_R1 - V_R2 runs from 0.405 to 0.622 V, 0.78 to 1.19 times its value at tt 27 C, so the equal diodes were kept. The period runs from 0.375 to 0.667 ms and the formula ratio from 1.033 to 1.076. The comparator's delay at a turn is 4.8 to 7.0 us, more than the 6 us budget, although the formula ratio stays inside its row.

The delay is the comparator's at one turn of the ramp, (period - formula) / 4, because C_P overshoots the reference for that time and takes as long again to come back. The formula is 2 C_P (V_R1 - V_R2) / I_B with I_B the harmonic mean of the charge and discharge currents read from the ramps.

================= =============== ======== ======== ========== =========== ============= ===== =========== ==========
point             V_R1 - V_R2 (V) I_B (nA) C_P (pF) delay (us) period (ms) formula ratio duty  supply (nA) start (ms)
================= =============== ======== ======== ========== =========== ============= ===== =========== ==========
tt -20 C          0.5823          2.520    1.1902   5.54       0.5722      1.0403        0.489 8.96        0.5167
tt 27 C           0.5215          2.530    1.1902   6.16       0.5154      1.0502        0.491 9.22        0.4594
tt 85 C           0.4457          2.536    1.1902   6.82       0.4457      1.0652        0.492 9.58        0.3910
ss -20 C          0.6065          2.517    1.1902   4.75       0.5927      1.0331        0.488 8.86        0.5375
ss 27 C           0.5464          2.527    1.1902   6.07       0.5389      1.0472        0.491 9.13        0.4817
ss 85 C           0.4715          2.535    1.1902   6.75       0.4697      1.0610        0.492 9.48        0.4134
ff -20 C          0.5582          2.524    1.1902   5.62       0.5490      1.0427        0.489 9.05        0.4947
ff 27 C           0.4968          2.532    1.1902   6.22       0.4920      1.0532        0.491 9.33        0.4374
ff 85 C           0.4201          2.537    1.1902   6.91       0.4219      1.0701        0.492 9.70        0.3689
sf -20 C          0.5425          2.513    1.1902   5.40       0.5356      1.0421        0.488 9.10        0.4837
sf 27 C           0.4814          2.523    1.1902   6.10       0.4787      1.0538        0.490 9.40        0.4261
sf 85 C           0.4052          2.528    1.1902   6.88       0.4091      1.0722        0.491 9.82        0.3579
fs -20 C          0.6220          2.527    1.1902   5.50       0.6080      1.0375        0.490 8.83        0.5498
fs 27 C           0.5616          2.535    1.1902   6.24       0.5522      1.0474        0.491 9.08        0.4929
fs 85 C           0.4862          2.542    1.1902   6.79       0.4825      1.0597        0.493 9.39        0.4246
ss_res_high -20 C 0.6066          2.519    1.3375   5.70       0.6669      1.0354        0.489 8.87        0.6044
ss_res_high 27 C  0.5465          2.530    1.3375   6.35       0.6032      1.0439        0.491 9.12        0.5401
ss_res_high 85 C  0.4715          2.538    1.3375   7.04       0.5252      1.0566        0.492 9.47        0.4635
ff_res_low -20 C  0.5581          2.521    1.0511   5.34       0.4868      1.0459        0.489 9.06        0.4380
ff_res_low 27 C   0.4967          2.529    1.0511   5.98       0.4368      1.0579        0.490 9.34        0.3872
ff_res_low 85 C   0.4201          2.534    1.0511   6.59       0.3749      1.0757        0.492 9.72        0.3267
================= =============== ======== ======== ========== =========== ============= ===== =========== ==========
