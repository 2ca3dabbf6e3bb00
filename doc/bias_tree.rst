Bias tree
=========

The bias tree takes one reference current, such as camref's iout, and hands eight copies of it to
the chip's other blocks. The input current is sunk into pin iin, and each output out[k] sinks a
1:1 copy of it from whatever the block it feeds holds there, anywhere from 0.3 to 1.5 V. Every
device is an nfet_01v8, so the tree needs no supply of its own, and vdd is a pin only.

Each branch is a self-cascode: a long bottom nfet on vss with a short, much wider top nfet in
series above it, both gates on the same node. In the input branch that node is iin itself, which
also takes the top device's drain, so the pair is one diode-connected composite device. Each output
repeats the pair on the same gate node, with its top device's drain on out[k]. The bottom devices
set the current and the ratio. The top devices keep each bottom drain at a fixed voltage whatever
the output does, which gives every output a cascode's resistance without a separate bias branch.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.8 V, a pin only, since no device of the tree connects to it
   * - vss
     - supply
     - ground, the substrate and the body of every device
   * - iin
     - input
     - the reference current sunk into the tree, 10 to 40 nA
   * - out[7:0]
     - output
     - each sinks a 1:1 copy of iin, compliance 0.3 to 1.5 V

The subcircuit's ports are in the order ``vdd vss iin out[7] out[6] ... out[0]``.

How the self-cascode works
--------------------------

We run both devices in weak inversion. There the drain current of an nfet goes as
S exp(V_G / (n v_th)) (exp(-V_S / v_th) - exp(-V_D / v_th)), with S its W/L times its specific
current and v_th = kT/q. The top device is about two hundred times stronger than the bottom one, so
it needs far less gate drive for the same current, and the node between the two (mid) settles
where the bottom's drain term and the top's source term balance. In the ideal model that is
V_mid = v_th ln(1 + S_top / S_bottom), independent of the current. The short top device has a
higher threshold than the 20 um bottom one, so the simulated V_mid sits somewhat below the ideal
figure (4.2 to 4.7 v_th against 5.3 v_th for the sizes chosen below).

The bottom device's current carries the factor 1 - exp(-V_mid / v_th). We keep V_mid at four v_th
or more at every corner, temperature and input, because that factor's sensitivity to V_mid is then
below 0.1% per millivolt (0.074% at 27 C). Any small difference in V_mid between the input branch and an output
(the top devices' own mismatch, or an output pulled down to 0.3 V) then barely reaches the ratio,
and the bottom device's own drain resistance, which grows as exp(V_mid / v_th), is high enough for
the cascode to multiply. The upper bound comes from the compliance floor. At 0.3 V on an output,
the top device still needs a few v_th across it to stay saturated, and V_mid takes 0.09 to 0.15 V of
the 0.3 V, so a much wider top device would only cost area.

The output resistance is that of a cascode whose gate is held by the input, so the top device's
source works against its gate and its body together, r_out = r_top + r_bottom + (gm + gmbs) r_top
r_bottom. At 20 nA that comes to about 20 GOhm, and an output then moves by about 0.3% from 0.3 to
1.5 V. The limit is 1%.

Mismatch comes almost entirely from the bottom devices. In weak inversion sigma(dI / I) is
sigma(dV_T) / (n v_th), and sigma(dV_T) of a pair falls with the square root of the gate area, so
each bottom device has about 128 um2 of gate. The top devices' mismatch moves V_mid, which the four
v_th keep out of the ratio.

Layout
------

The nine bottom devices (the input and eight outputs) sit in one interdigitated gate array on the
common gate, with the input at the centre and dummies at both ends, so that every output sees the
same gradient from the input. The nine top devices form a second array of the same kind with a
separate source for each branch, placed over the first. Each array sits inside its own P+ guard
ring, and the pins are labelled on metal in the top cell. The sizes come from camref/sizes.toml
[bias_tree], which the sizing step below writes and from which both the netlist and the layout
are drawn.

Sizing
------

This section is written by the sizing step.

Benches
-------

The three benches are Python commands in camref/bias_tree_bench.py, which signoff runs once for
each corner point (and sample) with the extracted netlist. Each renders benches/bias_tree.spice.j2
around the netlist and signoff's model header and drives it in one ngspice session. An ideal
current source sinks iin into the tree, and every output is held at one voltage through its own
0 V ammeter.

.. list-table::
   :header-rows: 1

   * - Bench
     - Prints
     - Rows
   * - dc
     - ratio eight times, each output's current over iin with every output at 0.6 V, at the iin of
       the row's point, and compliance eight times, each output's greatest less least current over
       a sweep from 0.3 to 1.5 V in 50 mV steps at 20 nA, over its current at 0.9 V
     - ratio, compliance
   * - settle
     - settle_ms, the slowest output's time from the start of the 10 us ramp of iin from 0 to
       20 nA until it stays within 1% of its operating-point value, or the run's 2 ms where one
       never stays there
     - settling
   * - mc
     - ratio_out0 to ratio_out7 of one mismatch sample, 20 nA, every output at 0.6 V
     - mismatch_out0 to mismatch_out7

The compliance is the span of the sweep rather than the difference of its two ends, so an output
that bends inside the range cannot look better than it is. A run fails with one line where the
netlist lacks the contract's ports, where iin cannot be read, or where the input node leaves the
rails, which means that the tree does not sink iin. The ratio row names iin in its points, and the
compliance row does not, so signoff runs the dc bench 60 times in all. With the flat stand-in on
the schematic, ``signoff sim`` took about 69 core-seconds for all 60 dc runs, 18 for the 15 settle
runs and 45 for the 40 mismatch samples, a little over a core-second a run.

The bench's deck, benches/bias_tree.spice.j2, can also be run by hand, for example
``python -m camref.bias_tree_bench dc --corner ss --temperature -20 --iin 10n --netlist
build/netlist/bias_tree.spice``.

Crossing case
-------------

This section is written by the crossing run.

Results
-------

This section is written from a signoff run.
