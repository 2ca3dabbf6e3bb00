# camref

camref is a Python 3.11 library that draws SKY130 analog layout primitives and builds from them
a nanoamp current reference and a programmable voltage generator, laid out together as the block
`camref`. Netlists come from Jinja2 templates in `camref/templates/`, and layouts from Python that
writes Magic Tcl, which Magic runs in batch with the PDK's magicrc.

## Primitives

| primitive | module | cells signed off |
|---|---|---|
| unit transistor (kind nfet or pfet, the kit's nfet_01v8 and pfet_01v8) | `camref/cells/transistor.py` | W/L = 1/4 and 4/8 um, 4 fingers of 2/0.15 (nfet), 2 fingers of 3.75/8 (pfet) |
| P+ and N+ guard ring | `camref/cells/guard_ring.py`, alone `camref/cells/ring.py` | a ring round each of the six unit transistors |
| interdigitated mirror with end dummies | `camref/cells/mirror.py` | pfet 3.75/8 `ABBA` and `ABCDDCBA`, nfet 4/8 `BABBAB` |
| common-gate array with separate drains and end dummies | `camref/cells/gate_array.py` | pfet 3.75/8 `ABCDDCBA` and pfet 4/0.5 `ABCDDCBA` with separate sources (the top and cascode rows of the reference's mirror), nfet 1/4 `ABBA`, and the bias tree's two nfet rows |
| common-centroid pair | `camref/cells/centroid_pair.py` | nfet 4/8 `BBB BAB BBB` (K = 8), pfet 3.75/8 `AB BA`, nfet 1/4 `ABBA BAAB` |
| binary-weighted res_xhigh_po array with end dummies | `camref/cells/resistor_array.py` | the 8-bit fine string, its 3-bit study configuration and the 34-strip reference resistor (the document Resistor array) |
| weak-inversion diode stack | `camref/cells/diode_stack.py` | the coarse stack, the medium bank and one coarse diode with its gate (the document Diode stack) |
| inverter row | `camref/cells/inverter_row.py` | 16 inverters for the generator's code bits, 11 for its 3-bit study configuration, and one, all of nfet and pfet 0.42/0.5 um |
| start-up cell (capacitor, kick and sense nfets) | `camref/cells/startup.py` | the reference's own C 4/4, K 0.42/1, S 1/8 um, a smaller C 2/2, K 0.42/0.5, S 1/4, and C 2 x 4/4, K 1/1, S 1/8 |
| MIM capacitor (the kit's cap_mim_m3_1) | `camref/cells/mim_capacitor.py` | 2 by 2 um and 30 by 30 um, the kit's smallest and largest plate, and the oscillator's C_P (24.245 by 24.245 um) |

Every transistor cell has its body tap drawn as a closed ring of its tap type round the device,
and a pfet cell also has a substrate tap row outside its nwell, so that a lone cell is clean in
Magic's full DRC. The unit transistor and its ring cell of the same size therefore have the same
geometry and differ only in name.

| port | unit transistor and ring cell |
|---|---|
| d, g, s | drain, gate and source, on metal1 |
| b | body: the ptap ring of an nfet, or the ntap ring in the nwell of a pfet |
| vss | pfet cells only: the substrate tap |

The MIM capacitor is one capm plate of W by L um (W along x) on a metal3 bottom plate. Its top
plate is a metal4 strip across the middle of capm, joined to it by a row of via3, and runs out to
a metal3 pad right of the bottom plate. Metal4 over the whole plate would read about 5% high
after extraction, because Magic adds metal4-over-metal3 overlap capacitance under capm on top of
the device (19.9 fF against 3.7 fF for the strip at 20 by 10 um). The kit's PCell allows W and L
from 2 to 30 um, and the cell refuses the rest. The bottom plate reaches 1.05 um past capm and has
a tab to the left for its port. Any metal3 kept 0.4 um from the plate (met3.3d beside wide metal)
therefore also clears capm by the 1.34 um of capm.11, and the router keeps its straps that far
through the cell's keep-out rectangle. In the netlist the top plate comes first, as Magic
extracts the device. `MimCapacitor.capacitance` gives the kit's figure from its area and
perimeter densities at the typical, high or low capacitor corner (2.00 fF/um2 and 0.19 fF/um at
typical, with each side 0.025 um short of drawn).

`tests/test_mim.py` passes plates of 2 by 2, 12.5 by 4, 30 by 30 and 20 by 10 um through
signoff's drc and lvs, and charges the extracted 20 by 10 um cell at 1 V/us in ngspice at tt
27 C. On commit 63fd65e that read 413.7 fF against the kit's 409.9 fF. Magic's wiring adds 3.7 fF
between the plates and 0.9 fF from the top plate to the substrate, 414.6 fF with the device.

| port | MIM capacitor |
|---|---|
| top | metal4 top plate, on its metal3 pad |
| bottom | metal3 bottom plate, on its tab |

The mirror, the gate array and the pair share the finger drawing and wiring of
`camref/cells/finger_row.py`.
In a mirror pattern, A is the diode-connected input and B, C, ... are outputs on the same gate
and source. Each letter is a unit of two fingers round its own drain, so `ABBA` at 3.75/8 gives
each device 4 fingers (120 um2), and `BABBAB` is a 1:2 mirror. A dummy finger at each end shares
the diffusion and is tied to s. The pair is written as rows of A and B, top row first. Every
finger there has its own diffusion, because A and B have separate sources, and the array gets a
ring of dummies tied to the body, with a body tap under each row. Both generators refuse a
pattern whose devices do not share one centroid (for example `AABB`), and so does the gate
array below.

| port | mirror | pair |
|---|---|---|
| in | drain of A, which is also the common gate | |
| out_b, out_c, ... | drains of B, C, ... | |
| s | common source, and the dummies | |
| da, ga, sa, db, gb, sb | | drain, gate and source of A and of B |
| b | body ring (P+ for nfet, N+ in the nwell for pfet) | body ring, and the dummies |
| vss | pfet cells only: the substrate tap | pfet cells only: the substrate tap |

The gate array draws a row of the self-cascoded mirror, where no device is diode-connected. Its
pattern reads as a mirror's, but every letter is an equal device on the common gate with a drain
of its own. With common sources the row is the mirror's single diffusion and its dummies are tied
to s. With separate sources every unit is an island (source, gate, drain, gate, source) whose
sources have a metal2 bus of their letter, and the two dummy islands are tied to the ring. The
cascode row at 4/0.5 is built that way, named with the suffix `_split`.

| port | gate array, common sources | gate array, separate sources |
|---|---|---|
| g | common gate | common gate |
| s | common source, and the dummies | |
| s_a, s_b, ... | | sources of A, B, ... |
| d_a, d_b, ... | drains of A, B, ... | drains of A, B, ... |
| b | body ring | body ring, and the dummies |
| vss | pfet cells only: the substrate tap | pfet cells only: the substrate tap |

The diode stack has the ports `top`, `bottom`, `bit0` to `bitN-1`, their complements `bit0_n` to
`bitN-1_n`, `vdd` (the N+ ring of its gates' pfets) and `vss` (its P+ ring and the substrate).

The inverter row gives the complement of each code bit. Each inverter is one column, its nfet in a
row inside a P+ ring and its pfet above it in a row inside an nwell with an N+ ring. Two metal2
straps cross the rings in every column, one joining the gates and one joining the drains. The P+
ring sits next to the well and taps the substrate for the pfets as well, so the row has no tap
strip of its own outside the well. The pfets keep L of at least 0.5 um
(`camref.records.SHORTEST_LOGIC_PFET`) and the cell refuses a shorter one, because a minimum pfet
leaks several nA at ff and fs and 85 C. In simulation the 16 inverters at 0.42/0.5 um draw at most
0.15 nA (sf and 85 C, every input low). The ports come in the order of the table.

| port | inverter row of N |
|---|---|
| in0 to inN-1 | inputs, each on the two gates of its inverter |
| out0 to outN-1 | outputs, outK the complement of inK, on the two joined drains |
| vdd | N+ ring in the nwell, with the pfet sources |
| vss | P+ ring and the substrate, with the nfet sources |

The start-up cell holds the three nfet_01v8 devices of the reference's start-up branch side by
side in one P+ ring: the capacitor MSC (drain and source on the internal node st, gate on vdd),
the kick device MS1 (drain on kick, gate on st) and the sense device MS2 (drain on st, gate on
sense). At power-up the supply ramp couples st high through MSC, so MS1 pulls the mirror gate
down until the core conducts, and MS2 then discharges st. The node st is wired on metal1 inside
the ring and is no port. A test runs every listed size at fs -20 C and sf 85 C, where of the
15 corner points its kick is weakest and its standing current largest, and checks that the kick
sinks over 1 uA at the end of a 10 us ramp, and under 2 nA at 2 ms with sense held at the core's
on-state gate voltage from 11 us.

| port | start-up cell |
|---|---|
| vdd | gate of MSC |
| vss | P+ ring, the body of all three devices and the sources of MS1 and MS2 |
| kick | drain of MS1, to the mirror gate pg |
| sense | gate of MS2, to the core gate ng |

## Primitives at any size

Every primitive can be drawn at any size that the kit allows, not only at the sizes of the
catalogue above. One command writes the cell's netlist, Magic script and GDS into a folder as
CELL.spice, CELL.tcl and CELL.gds, and prints the cell's name as its last line:

    python -m camref.cells mirror --kind nfet --width 2 --length 2 --pattern ABBA --out cells

The first word is the family, which is also the prefix of the cell's name, and a flag means the
same in every family that takes it. `python -m camref.cells KIND --help` lists the flags of a
family.

| flag | meaning |
|---|---|
| --kind | nfet or pfet, for the kit's nfet_01v8 and pfet_01v8 |
| --width, --length | W and L of one finger in um, on the 5 nm grid (for a ring alone the box inside it, for a resistor array one strip, for a MIM capacitor the capm plate) |
| --fingers | fingers of the device, or of device A in a mirror, gate array or pair |
| --pattern | device letters, with / between the rows of a pair, top row first |
| --count | inverters of a row, diodes of a stack, or strips in the lowest segment of a resistor array |
| --bits | segments of a resistor array |
| --ring | the unit transistor inside its guard ring |
| --sources | common or separate sources of a gate array |
| --ROLE-width, --ROLE-length, --ROLE-fingers | a device of its own: switch in a resistor array, nfet and pfet in an inverter row, capacitor, kick and sense in a start-up cell |
| --no-switch | a resistor array of one bit without its bypass switch |

A size that is left out takes the project's own value: for a resistor array the fine string's
switch (nfet 0.42/0.15 um) and 8 bits of 13.81 um strips, for a diode stack three of the coarse
diode (4/1 um, 6 fingers), for an inverter row 16 inverters of 0.42/0.5 um, and for a start-up
cell the reference's own devices. In a mirror or gate array each letter is a unit of two
fingers, and in a pair a unit of one, so --fingers is the count that the pattern gives device A
(4 for ABBA, 2 for AB/BA). This is how `camref/sizes.toml` counts the fingers of the reference's
mirror and core pair. The flag can be left out, and a count that disagrees with the pattern is
refused.

One example of each family:

    python -m camref.cells unit --kind pfet --width 2 --length 1 --fingers 2 --out cells
    python -m camref.cells ring --kind nfet --width 4 --length 3 --out cells
    python -m camref.cells mirror --kind nfet --width 2 --length 2 --pattern ABBA --out cells
    python -m camref.cells array --kind pfet --width 2 --length 1 --pattern ABBA --sources separate --out cells
    python -m camref.cells pair --kind nfet --width 2 --length 2 --pattern AB/BA --out cells
    python -m camref.cells res_array --length 5 --bits 2 --count 2 --out cells
    python -m camref.cells diode_series --width 2 --length 1 --fingers 2 --count 2 --out cells
    python -m camref.cells inverter_row --count 2 --nfet-width 1 --out cells
    python -m camref.cells startup --capacitor-width 2 --capacitor-length 2 --kick-length 0.5 --out cells
    python -m camref.cells mim --width 10 --length 8 --out cells

`ring` draws a guard ring alone round an empty box of --width by --length um, whose inner edge
clears the box by 0.3 um: a P+ ring with the port b for nfet, and for pfet an N+ ring in an
nwell with the ports b and vss (a substrate tap under the well). It is named after the box
(ring_ptap_w4_l3). `unit --ring` gives the transistor inside its ring instead, named as the
catalogue's ring_ptap_nfet_w1_l4_f1.

From Python the same call is `camref.cells.make`, whose keywords are the flags with - written
as _. `camref.cells.primitive` returns the cell without drawing it, and `camref.cells.write`
draws any cell object, such as one made from the classes directly. Both `make` and `write`
write the same three files as the command line and return the cell's name:

    from camref.cells import Mirror, make, write

    make("mirror", "cells", kind="nfet", width=2, length=2, pattern="ABBA")
    write(Mirror("nfet", 2, 2, "ABBA"), "cells")

Where a cell holds a device of its own (the resistor array's switch, the inverters, the
start-up devices, the diodes), the classes take any size object with kind, width, length and
fingers, such as a `camref.records.Group` or a `UnitTransistor`.

An argument that cannot be drawn or simulated is refused with one line that names it and what
is allowed, and nothing is written. This covers an unknown kind, a size off the grid or below
the kit's minimum, a pattern whose devices do not share one centroid, a resistor array of more
than one bit without a switch, and a transistor size that the kit's models cannot simulate at
one of the five corners. For the last, `camref/model_bins.py` reads the nfet_01v8 and pfet_01v8
models of each corner section of the kit's combined library. ngspice picks a model bin by the
drawn W and L, scales the bin's parameters with the effective size at that corner, and aborts
when one that BSIM4 treats as fatal leaves its range. The check repeats this arithmetic when a
`UnitTransistor` is made and before a netlist is drawn, so a size that only ss rejects is refused
with ss named:

    python -m camref.cells unit: nfet_01v8 W 0.42 um, L 20 um is outside the kit's model bins at ss: Pclm = -0.004323 in nshort_model.41, where it must be positive, so ngspice aborts there

`tests/test_readme_cells.py` runs every example of this section and passes the cells through
`signoff run --only drc,lvs` with a configuration of its own. signoff's lvs refuses a cell
without a device, so a ring alone is checked on its GDS instead
(`camref.cells.ring.check_gds`): exactly one closed tap ring whose opening is the one drawn,
and its ports as the only labels. `make library-sizes` draws every
family at three sizes that the catalogue does not use and signs them off the same way, outside
CI (the document Primitives at other sizes).

## The block

`camref` is the current reference (`camref/blocks/current_reference.py`) with its output A on the
generator (`camref/blocks/generator.py`) and its output B on `iout`. The generator is built from
the primitives' own subcircuits: the fine string on gen_vss, the coarse stack above it and the
medium bank on top, with the inverter row for the complement of every code bit.

Blocks are laid out from the catalogue's own cells. A block lists its parts (`camref/blocks/parts.py`),
each a catalogue cell with the block's net on every port, and both its netlist and its layout are
written from that list, so LVS compares the block with the signed-off primitives as subcircuits.
The floorplan code places each cell apart from the others, and `camref/layout/route.py` straps
the nets on a grid of metal2 and metal3 from a via stack on every pin, keeping every net clear of
the others and of the cells' own metal2. Each net's metal is drawn merged on each layer
(`camref/layout/merge.py`): a gap or notch narrower than the layer's spacing between pieces of one
net is painted over, two corners of the net closer than the spacing get a bridge, and holes under
the least hole area are filled, so that the straps keep the spacing rules by construction.
`make build` builds the primitives first and then each block with the built cells on Magic's
search path. The current reference (`current_reference`, 154.7 um by 75.7 um, the document Current
reference) and the generator (`generator`) are laid out and signed off as cells of their own (drc,
lvs with their port order, and pex). The block `camref` places the two side by side, with output
A strapped to vref. Its supplies run on 2 um metal4 rails over the reference, each level with the
generator's pin, with a riser from the reference's pin and a via3 on every pin; the rails' left
ends are the ports vdd, vss and gen_vss, and the other ports are labelled on metal3. signoff runs
every bench of the block on the netlist extracted from that layout, with wiring capacitance only,
at 24 corner points: the five transistor corners and the three that pair one with a resistor and
capacitor corner (ss_res_high, ff_res_low, fs_res_low), each at -20, 27 and 85 C.
`make wire-resistance COMMIT=...` extracts it once more with wire resistance and compares the two at three
corner points (the document Calibration, Wire resistance).

| pin | function |
|---|---|
| vdd, vss | 1.8 V supply, ground and substrate |
| gen_vss | generator return, tied to vss by the user |
| vref | programmable output |
| iout | copy of I_REF, compliance 0 to 1.2 V |
| coarse[2:0] | thermometer code, a set bit inserts a coarse diode |
| medium[4:0] | thermometer code, a set bit disconnects a parallel medium diode |
| fine[N_F-1:0] | binary code, a set bit inserts its resistor |

Sizes come from `make sizing` (the document Sizing), which writes `camref/sizes.toml`. It keeps a
fine width and coarse diode only when the block itself, simulated at the 15 corner points with the
resistor at its nominal, low and high corner, tiles its coarse windows with the mismatch margin. The reference is
characterised by `make characterise` on its schematic and on the netlist that
`signoff extract signoff/camref.toml current_reference` writes from the layout (the document
Current reference).

The calibration bench (`camref/search.py`) finds the code for every target at one corner point,
in one ngspice process with one load of the kit. It reads the floor of every (coarse, medium)
window within headroom and fits each window that reaches a target (`camref/window_model.py`).
A window is a cubic in the fine code, because body effect on the diodes above the string bows it
by a few millivolts, and each fine bit's switch adds an offset of its own that is the same in
every window. A window is read at its floor, at the code that first passes the highest target
by 20 mV and at a quarter, half and three quarters of that code, and the carries of the lowest
window (codes 2^k - 1 and 2^k) set the bits' offsets. The bench then
predicts each target's code in every window and checks the windows in order of predicted error
with one operating point each. A neighbour is read only where a check shows that it lies
closer, and checking stops at the first window that cannot beat the best reading by more than
the fit's error less 0.1 mV. Once every target is checked, the targets run again with the fit's
final error, and each reads its first skipped window once where that window's prediction lies
within 0.1 mV of the best reading and no check has read the window within 8 fine codes; this
repeats while the fit's error grows. Each target's line gives the predicted distance to the
first window that it skipped, and the summary counts the readings for floors and fit, for checks
and for the window tops apart. In the CI on commit 4f52936 that was 156 operating points at tt 27 C
and 150 to 217 over the 24 corner points, against the earlier loop's 488.

Every reading must be physical: I_BIAS inside 10 to 40 nA, vref below vdd and the supply current
positive. Code (1, 5, 126) at tt 27 C on the schematic converges from the .nodeset to vref
1.850 V and I_BIAS -0.138 A without an ngspice error, so such a reading is solved again with
`option noopiter` (gmin stepping only, about three times the iterations), and a reading that is
still unphysical fails the bench. The zero-state check (iout under 1 nA) comes after this retry,
since a false point can leave iout low as well. The startup, mc, line, noise and drift benches
read every operating point through the same function (`camref.search.physical_point`), and
print each retried point. Codes far above the headroom are never read, because output A
starves there and I_BIAS falls below 10 nA (9.8 nA at coarse 3, fine 0, at tt 27 C). The bench
prints its operating points, the Newton iterations that ngspice counted and every retried code.
We kept no warm start: a `dc` step from the last solution took 41 to 47 iterations for two
points, as many as two fresh `op` runs.

The steps bench (`python -m camref.search steps`) reads only the floors, about 25 operating
points, and prints the medium steps. The specification reads its row medium_step from the
calibration bench, which prints the same steps from the same floors, so `signoff/camref.toml`
adds the row medium_step_floors with the same limits on the steps bench, and the medium_linear
fault is judged there without a code search at every corner point.

`make studies` cross-checks the search against an exhaustive sweep, simulates the 3-bit
configuration, and runs the search near the coarse floors on mismatch samples, with the resistor
at its corners at fs -20 C and ff 85 C, giving the window overlap of every sample (the document
Calibration). It exits non-zero while the search ends further off than the sweep on any target.
`make hand` compares the hand equations with the calibration bench of the last signoff run and
writes the document Hand equations against the calibration bench, and CI runs the comparison after
`signoff run`. `make extracted-generator COMMIT=...` runs the search, once and outside CI, on the schematic reference joined to the generator extracted from its layout, at tt 27 C, ss -20 C and ff 85 C, and writes its section of the document Calibration. `make crossings` runs the crossing study once, outside CI (80 ngspice runs, four at a
time, 7 minutes on 0a9e779), and writes the document Crossings. Each of these targets writes its document.
`make cases` runs the sizing and the characterisation once more and keeps the results of their
simulations in `tests/cases/`, and a pytest test runs each of them again on those results and
compares the outcome with the committed files. The tests rerun the kept simulations at tt and
27 C only, all but the sizing's 100 mismatch copies of the reference, so after a change to the
design `make cases` follows `make sizing` or `make characterise`. Each stored run keeps the
model headers it was made with: their arguments and a digest of the header text, with the kit's
path written as $PDK_ROOT, and of every kit file that its .lib and .include lines reach. The
tests refuse the stored runs when `camref.ngspice.header` now gives another header for any of
them. JOBS sets how many ngspice processes `make cases` runs at once; with two it took about
13 minutes (21 core-minutes) when the headers were added.

The other benches of `signoff/camref.toml` hold the block at a code (`camref/bench.py`). The
codes come from `camref/codes.toml`, which `make codes` writes from the search for every target
at tt and 27 C on the schematic, and which the sweep test compares with its own fresh search
there. These benches read the codes for 0.5 and 1.2 V from it, and the model bench reads all 71.
`tests/test_search_sweep.py` holds the search to the exhaustive sweep of `make studies` on the
schematic at tt 27 C, ss -20 C and fs -20 C with the low resistor. Where the search ends more
than 0.1 mV from a target, every window within reach of it gets the sweep's fine search, and no
window may hold a code closer than the search's by more than 0.1 mV.

| bench | what it prints |
|---|---|
| calibration | target_error_mv, ibias_na, idd_na at every picked code, medium_step_mv |
| steps | medium_step_mv at every coarse code within headroom |
| startup | settle_ms after a 10 us supply ramp from zero, at both codes |
| mc | ibias_na and iout_na of one mismatch sample, at the 1.2 V code |
| line | vref at 1.6, 1.7, 1.8, 1.9 and 2.0 V, sensitivity_mv_per_v from 1.6 to 2.0 V, and at 1.8 V output_resistance_mohm and load_for_1mv_pa, at the 1.2 V code in one ngspice process |
| noise, drift | vn_uvrms and tc_ppm_per_c at the 1.2 V code |
| model | vref of the block and of the Verilog-A model and error_mv at every code of `camref/codes.toml`, then speedup |

ngspice leaves out tc1 and tc2 of res_xhigh_po, because the kit writes the strip's body as an
equation, so every bench lengthens or shortens each strip's body by the model card's factor
before it simulates (`camref/resistor_temperature.py`). Each bench sets the core's on state as a
.nodeset on the reference's nodes by name. signoff names the nets of an extracted netlist only
where its match with the schematic succeeds, so on a layout that differs from its schematic (a
planted fault) the bench takes the on state from a power-up run instead: vdd ramps from zero,
the start-up cell kicks the core, and 2 ms later the voltages of the nets on the core's and the
mirror's devices, which their sizes find, become the .nodeset (every node's where none is found:
a .nodeset on all 905 nodes made an operating point 3.3 times slower at tt 27 C). A bench whose
core is still in its zero state fails. `make block-report COMMIT=...` reads the figures of the
last whole `make signoff` and writes the document Block benches, and `make margins COMMIT=...`
writes each binding row's worst figure and its room to the limit (the document Calibration,
Margins after extraction).

The benches' operating points run at reltol 1e-5, and their transients (the start-up bench, the
power-up run) at 1e-4: at tt 27 C the start-up bench took 19.4 core-seconds instead of 30.0, and
the code for 1.2 V settled in 59.7 us against 54.8 us at 1e-5. The calibration bench's deck keeps
only vref and the three supply currents, which gives the same readings to the last digit in 46.3
core-seconds instead of 57.3 at tt 27 C on the extracted block.

The model bench (`camref/model_bench.py`) holds the Verilog-A model to the extracted block. At
one corner point it reads the block at each of the 71 codes of `camref/codes.toml` through the
calibration bench's own reading (the physical check, the retry by gmin stepping and the on
state), and then reads the compiled model at the same codes in a second ngspice process. The
model's deck has the same sources, meters and saved vectors, with `Ndut ... camref_model` in
place of the block's instance, and the model must pass the same checks. Each code prints both
vrefs, and error_mv is the distance between them. speedup is the model's operating points a
second over the block's. Each side is timed over its operating points alone (the alter lines, op
and the printed vectors, through ngspice's pipe), after the kit and the netlist have loaded, so
for the model the pipe's round trip is most of what is timed. A point that fails on either side
fails the bench.

signoff gives `[spice] osdi` to ngspice only as `osdi` lines in the .spiceinit of
$SPICE_USERINIT_DIR, not in $SIGNOFF_HEADER, and ngspice reads that file only where the run
folder has no .spiceinit of its own. Our sessions write one (seed and numdgt), so the bench reads
the paths from signoff's file and loads them with `pre_osdi` in its deck. By hand, `--osdi` names
the model, and `build/veriloga/camref.osdi` is the default:

    python -m camref.model_bench --corner tt --temperature 27 --netlist build/extracted/camref.spice

signoff refuses every bench while a file named in `[spice] osdi` is missing, so `make views` must
build the model before `make signoff`. In a whole run the bench runs 13 times, at tt at -20, 0, 27,
60 and 85 C for the two error rows, and at each of the eight corners at 27 C for the stretch row
model_speed, whose row names no corner. On commit 0926feb, with `veriloga/camref.va` as commit
79e9923 generated it from the same extracted netlist, `signoff sim` of the bench alone took 173
core-seconds for the 13 points. The largest error was 0.4947 mV (at 85 C) where the model was
fitted and 0.4674 mV (at 60 C) where it was not. One point at tt 27 C by hand took 15.1
core-seconds, of which the block's 71 operating points took 13.2 s and the model's 0.13 s, and
speedup lay between 49 and 109 over the 13 points, because other jobs shared the machine. The
block's vref at the code for 1.2 V (1.200168 V at tt 27 C) is the calibration bench's own reading
in the table of Symbol and testbench below, and the model's (1.200261 V) is what its expressions
for window (1, 3) give by hand at fine code 130.

## Bias tree

`bias_tree` (`camref/blocks/bias_tree.py`) sinks eight 1:1 copies of the current drawn from iin.
Every branch is a self-cascode: a long bottom nfet on vss, a short top nfet on the bottom
device's drain, and both gates on iin. In the input branch the top device's drain is iin too, so
the input is diode-connected through the pair, and each output repeats the pair with its top
drain on out[k]. The top device holds the bottom device's drain nearly still while an output
moves, which gives each output a cascode's resistance without a bias branch of its own. The
sizes are the table `[bias_tree]` of `camref/sizes.toml`, a `bottom` and a `top` group written by
the tree's own sizing step. `make sizing` keeps that table as it stands.

| pin | function |
|---|---|
| vdd | supply pin, joined to no device of the tree |
| vss | ground, the sources of the bottom row and the body of both rows |
| iin | input current, sunk into the gate node of both rows |
| out[7:0] | outputs, each sinking a copy of iin |

The tree is two catalogue cells placed side by side and strapped by the router, as the camref
blocks are. The nine bottom devices form one gate array with a common source, and the nine top
devices a gate array with a source for every device. Both rows have the pattern
`IHGFEDCBAABCDEFGHI`, where A is the input branch and B to I are out[0] to out[7], so the input
stands in the middle and every device shares its centroid
(`camref.cells.gate_array.centred_pattern`). Every device needs a unit on each side of the
middle, so the finger count of a group must be a multiple of 4 and the tree refuses any other.
Each row has a dummy finger at either end and its own P+ ring. The top row stands left of the
bottom row, near the drain pin of each branch, which the gate array labels at the letter's first
unit. The ports are metal3 pads in a line above the top row, each output and iin over its drain
pin, and vdd is a pad of its own. The two rows are signed off on their own as the library of
`signoff/bias_tree.toml`, whose names follow the sizes, and a test holds that list to the parts.

The sizing step chose a bottom group of 4 fingers of 1.6/20 um and a top group of 4 fingers of
8/0.5 um (the document Bias tree, section Sizing). The bottom row is 773 um long, because each of
its 38 fingers takes about 20.4 um. The whole `signoff run signoff/bias_tree.toml` on commit
de852c4 ended SIGNOFF PASS: drc, lvs and pex on both rows and the tree, every row after
extraction at the five corners and three temperatures, both faults caught, and an area of
19078 um2 (the document Bias tree, section Results). `make extract` writes
`build/extracted/bias_tree.spice` beside the camref netlists.

Both faults of `signoff/bias_tree.toml` are planted in the code that writes both views, so lvs
still passes under them and the fault shows only in the specification. `cascode_bypassed` puts
the top device of out[3] with its source on out[3], and `output_finger` ties the last finger of
out[7]'s bottom device to vss like a dummy. We checked both on commit 6d1738d with an ngspice deck
of our own on the extracted tree at tt 27 C with 20 nA, each output held by a voltage source.
Under the first, out[3] moved by 9.98% from 0.3 to 1.5 V, against 0.52% for the other outputs
and 9.87% from the bottom device's gds at 0.9 V on the schematic. Under the second, out[7] over
iin at 0.6 V was 0.7545, against 1.0006 for the others and 0.7505 for three fingers of four.

## Oscillator layout

The oscillator (`camref/blocks/oscillator_layout.py`) places one unit transistor in its guard ring
for every device of its netlist, with the device's fingers on one diffusion, so its parts are
catalogue cells of the sizes in `camref/sizes.toml` [oscillator]. The nfets are folded into rows
of at most 50 um below the pfets' rows, in the netlist's order, except that the devices on cp come
last. The rows holding the ends of both lists meet in the middle, beside C_P, so the devices on cp
stand next to it. We folded the rows because the comparator and its starved inverters are slowed
by every femtofarad on their nodes. With one 201 um row per kind (commit 92b8e60), the period at
tt 27 C read 0.568 ms after extraction against 0.515 ms on the schematic, and most of that came from the wiring on out1,
clk and clkb. The router straps every net on metal2 and metal3 as in the other blocks, and keeps its
metal3 out of C_P's keep-out rectangle. The ports vdd, vss, ib and clk are metal3 pads in a line
above the top pfet row. The nets vr1, vbn and cp are labelled in the top cell without being ports, so
that a bench can probe them on the extracted netlist. A lone finger narrower than 1 um gets its
gate pad 0.65 um from its diffusion instead of 0.25 um. Otherwise the via stacks on its gate and
drain come closer than metal3's spacing, and the switches at 0.42/0.5 um could not be reached.

The cells that the oscillator places are the library of `signoff/oscillator.toml`, and a test
holds that list to the parts. A fault there rebuilds the oscillator alone over the copied build
(`python3 -m camref.build --out build --keep oscillator`), because a fault changes only the
nets of its devices. `make extract` writes `build/extracted/oscillator.spice`.

`signoff run signoff/oscillator.toml --only drc,lvs,pex` passed on commit ea86a46 with C_P of
24.245 by 24.245 um: drc on Magic's full rules and the kit's KLayout deck, lvs with 42 devices
(41 fingers and C_P) and the ports in their order, and 281.9 fF of wiring. The cell is
7604 um2 (86.3 by 88.1 um). `signoff sim signoff/oscillator.toml osc --corner tt` then read the
rows below, against the schematic on the same commit. After extraction period_formula passes its
1.1 at -20 C only. The wiring adds 5 to 9% to the ratio, so the comparator's delay needs more
room than the drawing can give it by itself.

| tt, ea86a46 | period, extracted | period, schematic | formula ratio, extracted | formula ratio, schematic |
|---|---|---|---|---|
| -20 C | 0.617 ms | 0.572 ms | 1.097 | 1.040 |
| 27 C | 0.561 ms | 0.515 ms | 1.120 | 1.050 |
| 85 C | 0.493 ms | 0.446 ms | 1.155 | 1.065 |

| node on ea86a46 | extracted wiring |
|---|---|
| cp, in all | 20.6 fF, 1.7% of the kit's 1.192 pF for C_P at typical |
| out1 | 11.6 fF |
| clk, clkb | 20.6 fF, 15.8 fF |

## Views

The block is handed over with its GDS and these views. `make views` writes each of them into
`build/` from the built layout and the sources, and signoff's rebuilt check holds every committed
copy equal to the one just built.

| view | committed | written by |
|---|---|---|
| LEF abstract | `lef/camref.lef` | `python -m camref.lef`, Magic's `lef write -hide` on `build/mag/camref.mag` |
| xschem symbol | `xschem/camref.sym` | `python -m camref.symbol`, from the camref cell's `ports` line |
| datasheet | `doc/datasheet.rst`, `doc/datasheet/*.svg` | `python -m camref.datasheet`, from the committed copy of a whole `signoff run` |
| behavioural model | `veriloga/camref.va` | `python -m camref.model_fit`, fitted to `build/extracted/camref.spice`, so after `make extract` |

The LEF gives each port a pin on the metal of its label, and every other shape of the block as
obstruction. vdd is USE POWER, vss and gen_vss are USE GROUND, vref and iout are outputs and the
16 code bits are inputs. The abstract is 385.825 by 75.725 um, and its origin (2.745, 0.005) um
moves the layout's lower-left corner to zero. signoff's lef check judges it against the GDS.

### Symbol and testbench

The block's xschem symbol is `xschem/camref.sym`. `python -m camref.symbol --out build/xschem`
(part of `make views`) writes it from the `ports` line of the camref cell in
`signoff/camref.toml`. The
supplies, vref and iout are placed on the right, vdd at the top and vss at the bottom, and the
three code buses on the left. The symbol's format line lists the ports in the subcircuit's order,
each bus MSB first, so the instance line matches `.subckt camref` whatever the pins' positions.
xschem never descends into the symbol (it is marked `spice_primitive`), so the schematic that
places it must include a netlist that defines camref, such as the extracted block.

`xschem/camref_tb.sch` holds the block at the code for 1.2 V at tt and 27 C from
`camref/codes.toml` (coarse 1, medium 3, fine 130). vdd is at 1.8 V, every code bit has a source
of its own, gen_vss returns to ground through the 0 V source VGEN, which reads I_BIAS, and iout is
held at 0.6 V by VOUT as in the benches. vref is loaded by 10 pF and by ILOAD, a current source
at zero that can be set to see what a DC load does. The code blocks hold what is meant to be
edited:

| block | contents |
|---|---|
| MODELS | the kit's .lib at tt, .temp 27 and the benches' reltol, abstol and gmin |
| BLOCK | the include of build/extracted/camref.spice and the core's on-state .nodeset |
| CODE | the supply and the code, coarse and medium as thermometer levels and fine as a number |
| CONTROL | an operating point that prints vref and the currents of VGEN, VOUT and VDD |

The core starts from the same .nodeset on the reference's nodes as the benches, not from a
power-up transient. It names the nodes of the extracted block (xdut.xreference_ng and so on), so
with the schematic netlist `build/netlist/camref.spice` it must name xdut.xreference.ng instead,
because ngspice drops a .nodeset on a missing node without a word and may then find the zero
state.

xschem must be started in `xschem/`, where it finds camref.sym, and uses its own device library
in place. With PDK_ROOT set and after `make extract`, the testbench is opened with
`xschem camref_tb.sch` in that folder, and netlisted and simulated in batch with the benches'
.spiceinit (ngbehavior=hsa for the kit):

    cd xschem
    xschem -n -s -q -x -o ../build/testbench camref_tb.sch
    cd ../build/testbench
    python3 -c 'from camref import ngspice; print(ngspice.spiceinit(), end="")' > .spiceinit
    ngspice -b camref_tb.spice

`tests/test_symbol.py` netlists the testbench in the same way and checks the instance line, the
code and the .nodeset against the port list, `camref/codes.toml` and the benches. It then puts the
project's model header (`camref.ngspice.header`) in place of the .lib and .temp lines and the
extracted block with its strips put back at 27 C in place of the include, as every bench does,
and compares vref with the calibration bench's own reading of the same code
(`camref.search.Bench`). On commit 4b6fa5e the two agree to all ten printed digits, and the test
took 7.8 s (7.8 core-seconds). As drawn, the testbench leaves out the strips' tc1 and tc2, which
ngspice drops (see The block), and reads vref 0.45 mV lower at 27 C.

| deck, at coarse 1, medium 3, fine 130, tt 27 C, on 4b6fa5e | vref |
|---|---|
| testbench, strips put back at 27 C | 1.200168271 V |
| calibration bench | 1.200168271 V |
| testbench as drawn | 1.199717004 V |

### Datasheet

`doc/datasheet.rst` and its figures in `doc/datasheet/` are written from a whole `signoff run` by

    python -m camref.datasheet --run tests/cases/datasheet --out doc

The folder given as --run is laid out as `build/signoff/camref` and holds what the datasheet reads:
spec/table.md and spec/values.csv, the calibration bench's printouts at tt and -20, 27 and 85 C,
and the drift and line benches' printouts at each corner. The committed copy in
`tests/cases/datasheet` is replaced after a whole `make signoff` by
`make datasheet-inputs COMMIT=SHA`, which also writes run.toml beside it. That file names the
commit, signoff's version and verdict, and keeps the corners, ports and rows of the configuration
at that commit (taken with git), so the datasheet needs nothing outside the folder. `make views`
writes the same datasheet into `build/views`, where it is compared with the committed one, and
`tests/test_datasheet.py` rebuilds it from the copy byte for byte. The line bench read only 1.6
and 2.0 V before it measured the output resistance, and the datasheet reads both printouts.

matplotlib draws the datasheet's three figures. None of the other dependencies draws, so it is an
extra of the package (`datasheet`, which `make install` installs) and is pinned to one version,
because a new version writes different SVG bytes. The figures are written with fixed ids, without
a date and with their text kept as text, so two runs give the same files.

### Behavioural model

`veriloga/camref.va` is a Verilog-A model of the block that a system designer can simulate in
place of the extracted netlist. Its ports are the block's in the subcircuit's order, with each
bus bit as a scalar port named without brackets (`coarse_2` to `fine_0`), and it takes no
instance parameters. The file is generated, so it is changed only by running the fitter and
copying its output:

    python -m camref.model_fit --netlist build/extracted/camref.spice --out build/veriloga

`make views` runs this after `make extract`. It writes `camref.va`, compiles it with OpenVAF into
`camref.osdi`, and keeps the fitted numbers and every reading in `model.json` beside them. The
fitter fails with one line when the netlist is missing or holds no camref, and when openvaf is
missing or refuses the file.

The fitter reads the extracted block at tt at -20, 27 and 85 C, in one ngspice session a
temperature through the calibration bench's `Bench`, so every reading gets the same physical check
and gmin retry. At 27 C it takes every window whose floor lies within the 1.4 V headroom (coarse
0 to 2 with all six medium levels) and finds the fine code at which vref first passes the
headroom. Each window is then read at its floor, its middle code and that top code at all three
temperatures. A quadratic in the fine code passes through the three readings, and each of its
coefficients is a quadratic in temperature through the three temperatures, so the model gives
back every reading that it was fitted to.

| part of the model | how it is fitted |
|---|---|
| floor, fine LSB and curvature of each window | vref = floor + lsb * f + curvature * f^2 through the floor, middle and top codes, each coefficient quadratic in T |
| window top | highest fine code read; above it vref goes on along the window's tangent |
| coarse 3 | not read (its floors lie above the headroom); each window is coarse 2's raised by the step from coarse 1 to 2 |
| output resistance | linear in f for each coarse level, from 50 pA drawn from vref at the two ends of its medium 0 window at 27 C |
| I_BIAS, I_REF and the rest of the supply current | at the 1.2 V code of `camref/codes.toml`, quadratic in T |
| iout's knee | the headroom below vdd at which iout has fallen by 1%, from a sweep of iout at 27 C |
| ceiling | vref is held softly under vdd less the margin that the block leaves at its highest code |

Each code pin is high above vdd / 2. The set coarse and medium bits are counted, and fine is
binary with `fine_7` as its MSB. Inside, vref is a voltage on gen_vss behind the output
resistance. I_BIAS flows from vdd into gen_vss, I_REF from vdd out of iout and the rest of the
supply current from vdd to vss, so VGEN, VOUT and VDD of a bench read the block's currents at the
held code. Both outputs fold back as 1 - exp(-x / s), where x is the headroom below vdd and s is
the knee divided by ln 100. The fit checks the linear output resistance against the block's at
the 1.2 V code and at the top of each coarse level's last window, and fails if any is more than
10% away.

In ngspice 45 the compiled model is loaded before the circuit is parsed, and an instance lists
the block's nets as the subcircuit does:

    .model camref_model camref
    Ndut vdd vss gen_vss vref iout coarse[2] coarse[1] coarse[0] medium[4] medium[3] medium[2]
    + medium[1] medium[0] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] camref_model
    .control
    pre_osdi build/veriloga/camref.osdi
    .endc

The model is fitted at tt only and does not follow the process corners, and it follows
temperature only through the quadratics. Its vref and currents are those at a 1.8 V supply,
whereas the block's vref moves by 16 to 26 mV/V at the 1.2 V code. The output resistance is the
one at 27 C. Between the headroom and the ceiling the block's output A starves, which the model
leaves out. It has no capacitance and no start-up, so it is always in the on state, and a medium
code that is not a thermometer code reads as the level with the same number of set bits.

On commit 79e9923 the fitter took 186 operating points (76 at 27 C, 55 at each other
temperature), 37 s and about 50 core-seconds. `python -m camref.model_fit check` ran the compiled
model beside the extracted block in ngspice:

| comparison | worst model - block |
|---|---|
| window (0, 0), every code, 27 C | +0.355 mV at fine 191 |
| window (1, 3), fine 0 to its top of 200, 27 C | +0.409 mV at fine 159 |
| window (1, 3), fine 201 to 255 (above the top), 27 C | +0.507 mV at fine 255 |
| window (1, 2), every code, 85 C | -0.573 mV at fine 64 |
| window (1, 2), every code, 60 C (not fitted) | -0.538 mV at fine 64 |
| output resistance at the 1.2 V code, 27 C | 22.45 MOhm against the block's 22.91 MOhm |
| iout's knee, 27 C | 1% fall at 0.121 V below vdd |

| temperature | model at the 1.2 V code (1, 3, 130) | block | difference |
|---|---|---|---|
| -20 C | 1.248895 V | 1.248840 V | +0.055 mV |
| 0 C (not fitted) | 1.227389 V | 1.227224 V | +0.165 mV |
| 27 C | 1.200261 V | 1.200168 V | +0.093 mV |
| 60 C (not fitted) | 1.170077 V | 1.170058 V | +0.019 mV |
| 85 C | 1.149387 V | 1.149234 V | +0.153 mV |

The worst errors sit at the fine carries (64 and 128), where each fine switch adds a step of its
own that a quadratic cannot follow. `tests/test_model_fit.py` checks the fit's algebra on made-up
readings, that the compiled model gives its own Python evaluation in ngspice, and the one-line
failures. Its slow test compiles the committed model and compares it with the extracted block at
a code that the fitter read (within 0.1 mV at 85 C), at the 1.2 V code at 27 C (within 1 mV), in
output resistance (within 10%) and in supply current (within 0.1%).

## Use

On a fresh machine with the tools below, from the project's root:

    make          # installs the package, builds every netlist and layout into build/, runs signoff
    make test     # runs the tests: a pytest a file, JOBS at a time (13.0 core-minutes in the CI on 8bd410a)

`.ci/run` does all of this from a clean clone and ends by printing the core-minutes (user plus
system time of everything it ran, signoff's simulations included) of each stage (install and
build, rules, extract and views, pytest, `signoff run`, the hand comparison, and `signoff run`
of each block of the second ring), its wall time and total
core-minutes, and `signoff/pending`. Each fault of `signoff/camref.toml` is built with `make
rebuild` over the copied build: a primitive whose Magic script is unchanged keeps its views, and
every netlist and block is written again. `.ci/run` sets one BLAS thread a process, since the
benches and the test files already run a process a core, builds with a job a core, and runs the
test files one at a time, since the sweep test runs up to three ngspice processes of its own (as
many as there are cores, at most). GNU nproc counts OMP_NUM_THREADS, so `.ci/run` counts the cores
before it sets that variable; before this was noticed, every CI run built with one job too. The longest test is
`tests/test_search_sweep.py`, which simulates the schematic at its three corner points at once,
for 152 s in the CI on 8bd410a.

The layout tests read the cells in `build/` when `make build` stamped them with the digest of the
package as it is (`build/source.sha256`), and otherwise build a library of their own first.

`make rules` runs the guard-ring rule and then the finger-size check on every layout in
`build/gds/`, and fails when either fails on any layout or when there is none. CI runs it right
after `make build`.

The project needs Magic, Netgen, ngspice, KLayout, xschem and OpenVAF on PATH, the SKY130 PDK in `$PDK_ROOT`, and
the sign-off command `signoff`. `make` ends with `signoff run signoff/camref.toml`. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`, which holds what is not built or not met yet.

The files under `signoff/` named in the lock (`camref.limits.toml`, the specification) are never
edited here.

## Guard-ring rule

Extraction cannot see a missing guard ring, so `camref/rules.py` checks the rings on the GDS. It is
a standalone KLayout Python script that needs only the `klayout` module:

    $PYTHON_EXE camref/rules.py build/gds/*.gds

It flattens the one top cell of each GDS and works on the layers that Magic writes for sky130A.

| layer | GDS | used as |
|---|---|---|
| nwell | 64/20 | well |
| diff | 65/20 | transistor diffusion |
| tap | 65/44 | ring |
| poly | 66/20 | gate where it crosses diff |
| poly resistor | 66/13 | resistor body, never a gate, in a P+ ring |
| rpm, urpm | 86/20, 79/20 | poly resistor implants |
| nsdm, psdm | 93/44, 94/20 | N+ and P+ implants |

An nfet is gate poly over diffusion with N+ implant outside every nwell, and a pfet is gate poly
over diffusion with P+ implant inside an nwell. A ring is closed when its tap polygon has a hole,
and a device is in the ring when its whole diffusion lies in that hole (touching the inner edge is
allowed). Every nfet must lie in a closed P+ ring (tap under P+ implant, outside every nwell), and
every pfet in a closed N+ ring (tap under N+ implant) that lies wholly in the nwell holding the
pfet's gate. Every poly resistor body (each 66/13 shape) must lie in a closed P+ ring as an
nfet must, because every resistor array is drawn with its strips inside a P+ ring of its own.
Devices and bodies in the same innermost opening make one group. Poly that carries the 66/13 marker and lies
wholly in rpm or urpm is a P+ poly resistor and is left out, as is any poly under 66/13. Magic
writes a res_xhigh_po as poly with 66/13 over its body and with urpm and psdm round it.

The script prints one line per violation, for example

    unit_nfet_w1_l4_f1: nfet at (2.290, 0.500) um is not inside a closed P+ ring

and otherwise a pass line such as `unit_nfet_w1_l4_f1: pass, 1 nfet in 1 P+ ring` or
`res_array_b1_u34_l13p81: pass, 36 poly resistor bodies in 1 P+ ring`. It exits 1 on
any violation and on a file it cannot read (missing, empty, not GDS, truncated, no top cell or more
than one top cell), and 2 when klayout cannot be imported. A gate that is neither an nfet nor a pfet
(a gate across an nwell edge, say) is a violation, because its ring cannot be judged. A layout with
no transistor and no poly resistor body fails, because a layout in which nothing at all is
recognised most likely comes from the wrong layers or the wrong file.

## Finger sizes

Sign-off LVS merges parallel fingers into one device and compares sizes within 1%, so a single
finger drawn 2% short (L = 7.84 um in a row of 8 um fingers) passes it. `camref/fingers.py` looks
at every finger on the GDS instead. Like the guard-ring script it needs only the `klayout` module:

    $PYTHON_EXE camref/fingers.py --netlists build/netlist build/gds/*.gds

In our schematics every finger is an instance of its own, dummies included, because
`camref/templates/devices.j2` writes one `sky130_fd_pr__nfet_01v8` or `sky130_fd_pr__pfet_01v8`
line per finger. The script reads the subcircuit of the top cell from `<cell>.spice` in the
netlist folder and finds the gates as the guard-ring rule does. A gate is a connected piece of
poly over diffusion. Its L is the extent across the poly stripe and its W the extent along it,
and the stripe's direction is taken from the sides on which the poly runs past the diffusion.
Every gate must be a rectangle whose W and L, in whole nanometres, are those of a finger of the
same type in the subcircuit, and each type must have as many gates as the subcircuit has fingers.

The script prints one line per violation, for example

    mirror_pfet_w3p75_l8_abba: pfet gate at (4.370, 1.875) um is W/L = 3.75/7.84 um, which no pfet finger of the schematic has (3.75/8)

and otherwise a pass line such as `mirror_pfet_w3p75_l8_abba: pass, 10 pfet fingers of the
schematic's sizes`. A resistor array with no gate passes when its subcircuit has no transistor
either. The exit codes are those of the guard-ring rule, and the input errors are its own plus a
netlist that is missing, empty or not text, that lacks the cell's subcircuit or its `.ends`, or
that has a transistor line without a readable W and L. A layout with gates against a subcircuit
with no transistor fails as well.
