Diode stack
===========

The diode stack is the primitive behind the generator's coarse stack and medium bank. It is a set of
diode-connected nfet_01v8 groups, each with its own transmission gate, drawn by
``camref.cells.DiodeStack`` from ``camref/templates/diode_stack.spice.j2``. The same diode-plus-gate
column is arranged in one of two ways.

In the ``series`` arrangement (the coarse stack) the diodes are chained from ``bottom`` to ``top``
and a transmission gate sits across each one. While a bit is clear its gate conducts and shorts the
diode, and a set bit opens the gate and inserts the diode, so the stack adds one V_GS for every set
bit. Bit 0 belongs to the lowest diode.

In the ``parallel`` arrangement (the medium bank) every drain is at ``top``, which the block ties to
vref, and every source is at ``bottom``. The corner-stone diode M_CS is always connected. Each of
P1 to P5 has its gate on its own node, which one transmission gate takes to ``top`` while the bit is
clear (a diode in the bank) and a second one takes to ``bottom`` while the bit is set (gate on
source, so the device is off and cannot float on). A set bit therefore removes its diode and raises
``top`` by one medium step. Bit 0 belongs to P1, the widest, so a thermometer code of j set bits
leaves P(j+1) to P5 connected, as in ``camref.sizing.medium_levels``.

The gates' inputs and their complements come from the block's inverters, which are not part of the
primitive.

Ports
-----

Ports are in this order on the subcircuit line and are labelled on metal1 in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Series (coarse)
     - Parallel (medium)
   * - top
     - upper end of the stack, to the medium bank's ``bottom``
     - every drain, to vref
   * - bottom
     - lower end of the stack, to the top of the fine string
     - every source, to the coarse stack's ``top``
   * - bit0 .. bitN-1
     - set inserts diode i + 1
     - set disconnects P(i + 1)
   * - bit0_n .. bitN-1_n
     - complement of each bit
     - complement of each bit
   * - vdd
     - N+ ring and nwell of the gates' pfets
     - same
   * - vss
     - P+ ring, the substrate and the body of every nfet
     - same

Cells
-----

The sizes are read from ``camref/sizes.toml`` when the package is imported.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Use
   * - ``diode_series_3_w4_l1_f6``
     - three diodes of 6 x 4 / 1 ([coarse])
     - the coarse stack
   * - ``diode_parallel_5_medium``
     - M_CS of 2 x 3.75 / 1 and P1 to P5 of [medium]
     - the medium bank
   * - ``diode_series_1_w4_l1_f6``
     - one coarse diode with its gate
     - one coarse element on its own

The third cell is the smallest series case. It lets the hand model's coarse body term and the
bypass gate's resistance be measured on the extracted netlist of one element, without the other
two diodes in the way, and it is the cell that the Magic pin test extracts because it builds in a
few seconds.

A stack whose diodes are all alike and whose gates have the default size is named after its diode
(``diode_series_3_w4_l1_f6``). The medium bank is named for its role (``diode_parallel_5_medium``),
so a resizing in ``camref/sizes.toml`` keeps the name that ``signoff/camref.toml`` lists. This
matters for the medium_linear fault, which patches the sizes and must build the same cell. Any
other stack is named by its arrangement, its count of switched diodes and six hex digits of a
SHA-256 of every size in order, so a change of any size or of the order gives a new cell.

Transmission gates
------------------

Every gate is an nfet of W/L = 2 / 0.15 and a pfet of 4 / 0.5, one finger each. The pfet keeps the
0.5 um length of every logic pfet, and the generator refuses a shorter one.

The gates' nodes sit between 0 and about 1.4 V, and a gate carries at most I_BIAS, so its
resistance only shifts the output by a fixed amount that the code search absorbs. A one-off
operating-point run of the gate carrying 20 nA, with its node at 0.2, 0.6, 1.0, 1.2 and 1.4 V, at the
five corners and at -20 and 85 C, gave these figures.

.. list-table::
   :header-rows: 1

   * - Gate (nfet, pfet)
     - Largest on-resistance
     - Where
   * - 1 / 0.15, 1 / 0.5
     - 460 kOhm
     - fs, -20 C, 1.0 V
   * - 1 / 0.15, 2 / 0.5
     - 489 kOhm
     - fs, -20 C, 1.0 V
   * - 2 / 0.15, 4 / 0.5 (chosen)
     - 159 kOhm
     - fs, -20 C, 1.0 V

At 159 kOhm a shorted coarse diode leaves 3.2 mV across it at 20 nA. In the same run the chosen gate,
turned off with 1.0 V across it and its source at 0 V, leaked at most 48 pA (ff, 85 C), which is
0.24% of I_BIAS.

In the medium bank neither gate carries current while its diode is connected, because the gate
node of a diode draws none. Their resistance sets only how fast the gate node follows a new code.

Levels
------

The pytest test ``test_bits_insert_and_disconnect_diodes`` drives the coarse and medium cells'
netlists with 20 nA at tt and 27 C, ``bottom`` at 0 V and every thermometer code. It requires each
coarse step to lie between 0.3 and 0.8 V and each medium step between 6 and 14 mV. The run gave
these levels.

.. list-table::
   :header-rows: 1

   * - Section
     - Level at code 0
     - Steps
   * - coarse
     - 0.0 V
     - 0.368, 0.454 and 0.540 V
   * - medium
     - 0.3525 V
     - 8.65, 8.68, 8.82, 8.82 and 8.92 mV

The coarse steps grow with the code because each inserted diode sits on the ones below it, and
body effect raises its V_GS. The medium bank's level at code 0 matches the 0.3525 V of the sizing
run at tt and 27 C.

Layout
------

The nfets (diodes and the gates' nfets) form one row in netlist order inside a single P+ ring, and
the gates' pfets form a second row inside an N+ ring in its own nwell. The P+ ring is the ``vss``
pin and the substrate tap for the pfets' well, and the N+ ring is the ``vdd`` pin. Each device is
drawn by ``draw_device``, so its source, drain and gate are metal1 buses and a pad.

Between the two rings lies a channel of horizontal metal1 tracks, one for each net. Every device
pin reaches its net's track through a vertical metal2 strap with a via1 at each end. Pin tracks run
the full width of the cell, so the block can reach a pin from either side, while inner nets (the
coarse nodes ``n1`` and ``n2``, the medium gate nodes ``g1`` to ``g5``) stop at their last strap.
Nets that meet mostly nfets take the lower tracks and nets that meet mostly pfets the upper ones.
A pfet is moved right until none of its straps comes within 0.46 um of an nfet strap that reaches
the same height, so the pfet row packs to the left instead of following the nfet row.

The layout takes its connectivity from the rendered netlist (``camref.cells.diode_stack.instances``),
so the nets drawn are the nets of the template.
