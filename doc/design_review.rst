Design review
=============

The camref architecture was examined once, before any design work started, against the statement of
work. The work was reading and hand calculation, with a few small ngspice decks of stand-in circuits
behind some of the cases. Each pass looked for one kind of failure across the whole design (ordinary
operation, limits and mode changes, and budgets), and a finding counted only when it came with a
failing case. The architecture was changed for every finding and no requirement was eased. R0 was
found while the architecture was being drawn up, before the review itself. The findings and figures
below come from the design review of the camref plan.

A second review later read the architecture and the specification only and simulated nothing. Its
case 1 follows R17. S2 to S6 come from the round on the plan for the block's layout, the search row
from the project's own study, the mutation rows from layout-mutation draws, T2 and T3 from
the third round, on the resistor corners, the sign-off budget, the views and the second ring, and
U1 to U5 from the fourth round, on the search from fitted windows and the held-code benches. The project now has the unit transistor and guard ring generators, the
weak-inversion fit, the sizing code, the current reference, the generator and the block's
schematic with the code search, all with their pytest tests, and ``signoff run
signoff/camref.toml``, whose drc, lvs and pex items pass for the primitive cells and whose
calibration, startup, mc, line, noise and drift benches run on the block's schematic. Where the
last column names ``make sizing``, ``make characterise``, ``make studies``, ``make hand`` or ``make
crossings``, the figure is from the run recorded in the document Sizing, Current reference,
Calibration, Hand equations against the calibration bench or Crossings. Figures from ``signoff
run`` are from its run on the commit that brought the block's benches (the document Block
benches), in which every bench puts the strips' tc1 and tc2 back.
Every other entry is planned, and it names the issue that will bring it or says that it is not
yet in an issue.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or why there is none
     - Covered by
   * - R0
     - A 3-bit fine string cannot meet the coverage row. One coarse level spans at most
       5 * 14 mV + 7 * 2 mV = 84 mV, so the four coarse levels serve at most 40 of the 71 targets,
       while a coarse step is at least 0.3 V.
     - serious
     - The fine LSB stays at 2 mV and the string grows to N_F bits (nine expected). N_F and the
       coarse diode size are chosen together by the sizing code. The 3-bit configuration is kept
       as a schematic study and is not signed off.
     - * ``make sizing`` chooses N_F = 8 with a 6 x 4 / 1 coarse diode and simulates the block
         itself at the 15 points, each with the resistor at its nominal, low and high corner
         (Sizing, Chosen sizes). The pytest test
         ``test_sizing_run_reproduces_the_committed_files`` runs it again.
       * ``make studies``: the 3-bit configuration, searched exhaustively at the 15 corner
         points, reaches 6 to 18 of the 71 targets (Calibration, The 3-bit configuration).
   * - R1
     - The highest codes ask for more than the supply gives. In the original order at tt 27 C,
       three coarse diodes reach 2.6 V and the full fine string adds 1.02 V, so output A drops out
       of saturation, vref sits at the rail and I_BIAS falls to 0.03 nA at fs -20 C. A bias row
       measured at such a code fails.
     - serious
     - These codes lie above the programmable range and the search never picks them. The bias,
       supply and step rows are judged at picked codes or within headroom, the startup bench uses
       the codes picked for 0.5 V and 1.2 V, and the datasheet gives the highest servable code of
       each coarse level. A decoder that blocks these codes was not adopted, because the
       calibration loop never asks for them.
     - * ``signoff run signoff/camref.toml`` (calibration bench on the schematic) prints ibias_na and idd_na at every picked code at the 15 corner points: I_BIAS
         14.99 to 27.37 nA and the supply current at most 109.5 nA, with the strips' tc put
         back by the bench.
       * Planned, not yet in an issue: the datasheet's highest code for each coarse level.
   * - R2
     - With the medium bank under the coarse stack, every inserted diode's source moves with V_M,
       so body effect scales the medium step at vref by 1.20, 1.40 and 1.59 at coarse codes 1 to 3.
       At tt 85 C and coarse code 1 the step is 14.3 mV, over the 14 mV limit.
     - serious
     - The medium bank is placed above the coarse stack with its drains at vref. The hand model
       carries the (n - 1) * V_S body term of the coarse diodes.
     - * ``signoff run signoff/camref.toml`` (calibration bench on the schematic) measures every step at vref with the fine string at zero for each coarse code
         within headroom: 7.20 to 10.70 mV over the 15 corner points.
       * ``make hand`` recomputes every medium step at vref on each coarse level within
         headroom, with the (n - 1) V_S body term of the coarse diodes, and sets it against the
         calibration bench's. Over the 190 steps at the 15 corner points, simulated over hand runs
         0.885 to 1.003, and none is more than 30% off (Hand equations against the calibration
         bench).
   * - R3
     - The paper's search picks the coarse level with the fine string at mid-scale. At tt 27 C and
       a 0.98 V target, coarse 0 reaches only 0.962 V, the search moves to coarse 1 whose floor is
       1.00 V, and the best code ends 18 mV off. At ss -20 C, 24 of the 71 targets end 20 to
       240 mV off.
     - serious
     - The coarse level is chosen with the medium bank and the fine string at full scale. An
       exhaustive coarse and medium sweep, with a fine search at each point, cross-checks the
       search at tt 27 C and ss -20 C.
     - * ``make studies``: against an exhaustive sweep at tt 27 C and ss -20 C the search ends
         within 1.32 mV of every target, but up to 1.09 mV further off than the sweep, which
         agrees on 19 and 23 of the 71 targets (Calibration). This stays listed as
         ``tests:search_against_sweep``.
       * pytest ``test_coarse_step_larger_than_half_the_fine_range`` on a synthetic generator.
   * - R4
     - Switch resistance adds up at a fine carry. With 0.5 LSB of drop per switch, going from fine
       code 255 to 256 closes seven more switches and gives a 4.5 LSB step (9 mV at 27 C), so a
       target inside that step ends 4.5 mV off.
     - serious
     - The switches are sized for (N_F - 2) * R_on <= 0.5 * R_LSB, about 7 kOhm a switch at the
       worst corner. The search also repeats its fine search one medium level lower to step round
       a carry gap.
     - * ``make sizing`` sizes the fine switch for the budget at all 15 points; the largest sum
         is 0.329 LSB at ss 85 C (Sizing, Figures at the 15 corner points). The pytest test
         ``test_switch_sum_just_past_half_an_lsb_is_refused`` refuses 0.501 LSB.
       * ``make hand`` puts the N_F closed fine switches under the stack at fine code 0 (0.21 to
         0.72 mV by hand). The 55 floors and tops below 1.4 V lie within 0.988 to 1.009 of the
         calibration bench's (Hand equations against the calibration bench).
       * The search repeats its fine search one medium level lower, and the synthetic carry-gap
         cases of ``tests/test_search.py`` give the best code; ``signoff run signoff/camref.toml`` (calibration bench on the schematic) meets the coverage row.
   * - R5
     - The code sense contradicted itself. "A set bit bypasses" gives a lower output for a larger
       code, against the sentence that followed it.
     - minor
     - A set bit opens its switch in every section, and the ports table states it pin by pin.
     - * pytest ``tests/test_generator.py``: one bit in each section raises vref by the expected
         amount at tt 27 C.
   * - R6
     - With the start-up branch opened, the dead core still leaves the zero state by leakage, in
       about 5.6 ms at tt 27 C (1.7 ms at ff 85 C). A bench that takes its final value from the
       last sample of a short run sees vref near 0 V throughout and reports settle_ms = 0, so the
       fault passes the startup row.
     - serious
     - The final value comes from an operating point at the same code with the core in its on
       state. The run lasts 10 ms after a 10 us supply ramp, and settle_ms is the last time vref
       lies outside the 1% band. The architecture no longer calls the zero state stable.
     - * ``make characterise`` runs the reference's start-up bench by these rules at the 15
         points; every output settles within 37 us (Current reference, Figures at the 15 corner
         points).
       * ``signoff run signoff/camref.toml``: the block's startup bench (``camref/bench.py``)
         ramps vdd from a circuit with no charge, takes the final value from an operating point
         with the core on and runs 4 ms past the ramp, at the codes for 0.5 V and 1.2 V at the
         15 points (Block benches, Start-up).
       * The startup_open fault (``tests/faults/startup_open.patch``) opens MS1's drain in
         ``STARTUP_NETS`` and is caught by spec:startup in the same run: the dead core does not
         settle within the run.
   * - R7
     - A fault that shorts the fine LSB escapes both checks. The steps become 4 mV and the worst
       error 2.4 mV, inside the 3 mV limit, and LVS merges the series resistors.
     - serious
     - The fault shorts the fine MSB section between its two switch nodes instead. That merges two
       nets, and because N_F is the smallest width that tiles at every corner, the string without
       its MSB leaves a coverage gap.
     - * CI on a clean clone (commit 35b8c72, exit 0 in 2165 s), whole ``signoff run``:
         fine_short_lvs (``tests/faults/fine_short_lvs.patch``, the generator's string) is caught
         by lvs:camref, whose layout has one res_xhigh_po and one net fewer than its schematic;
         fine_short_coverage, the same patch judged on the block's extracted netlist, is caught
         by spec:coverage, 110.8 mV at fs -20 C with 137 of 1063 figures outside.
   * - R8
     - The linear-ratio fault written as W_P1/L_P1 = 1 changes nothing, because the largest
       medium device already has the linear size. Applied to the next device, the step fails only
       at 85 C.
     - minor
     - The fault sets the smallest medium device to the unit size, which gives a 25 mV step at
       every corner.
     - * The medium_linear fault (``tests/faults/medium_linear.patch``) gives P5 the size of
         M_CS in ``camref/sizes.toml``, from which both the netlist and the layout of the medium
         bank are written, and is caught by spec:medium_step in ``signoff run
         signoff/camref.toml``. A probe at tt 27 C gave a last step of 26.0 mV.
   * - R9
     - LVS merges fingers, so widening one finger of a 4 * 2 um device by 1.25% moves the total by
       only 0.31% and stays inside the tolerance.
     - minor
     - The fault widens every finger of one device, past 1% of the total width.
     - * The mirror_width fault (``tests/faults/mirror_width.patch``) grows every finger of
         device A in each row of separate islands by 1% of its width plus 10 nm, in the layout
         only. ``signoff run signoff/camref.toml --only lvs`` on a patched copy failed
         current_reference (Xcascode/XMA0: W = 16 um in the schematic, 16.2 um in the layout),
         camref and the array cell array_pfet_w4_l0p5_abcddcba_split. The fault is in
         signoff/camref.toml, so every whole run checks it.
       * CI on a clean clone (commit 35b8c72): caught by
         lvs:array_pfet_w4_l0p5_abcddcba_split (XMA0: W = 16 um against 16.2 um).
   * - R10
     - At fs 85 C with every fine and coarse bit set, twelve complement inverters with minimum
       pfets leak 5.2 nA each, and a 60-device stand-in of the block drew 155.7 nA against the
       150 nA limit (93.2 nA with L = 0.5 um pfets). On silicon the resistor's tc1, which ngspice
       drops, and the low resistor corner take I_REF to 32 nA at 85 C, so the four branches alone
       need 128 nA.
     - serious
     - Every logic pfet has L of at least 0.5 um, and each branch is budgeted at ff and fs 85 C.
       The crossing study runs the resistor at its low and high corners with tc1 applied by hand.
     - * The reference's start-up branch has no pfet, and every pfet of the reference has L of
         at least 0.5 um (pytest ``test_netlist_repeats_instances``). Its standing current is at most
         5.9 pA (Current reference, Figures at the 15 corner points). The logic pfets are planned
         with the generator (issue 'The generator, the block schematic and the code search').
       * ``signoff run signoff/camref.toml`` (calibration bench on the schematic): the supply current at every picked code is at most 109.5 nA (ff 85 C, strips' tc put back), with
         logic pfets of L = 0.5 um (pytest ``test_no_multiplier_and_long_logic_pfets``).
       * ``make crossings`` (Crossings, Cases): with the strips' tc put back, the supply current at
         every picked code is at most 127.8 nA (ss 85 C, low resistor) and 126.9 nA (ff and sf
         85 C, low resistor, 1.6 V) against 150 nA, and I_BIAS lies between 12.89 and 31.96 nA.
   * - R11
     - In the paper's order the fine nodes sit between 1.0 and 1.2 V for targets in that range.
       At ss -20 C a transmission gate of W/L = 1/0.5 shows 307 kOhm at a 1.0 V node and 512 kOhm
       at 1.1 V, against about 7 kOhm allowed.
     - serious
     - The fine string is placed at the bottom of the matrix, where every fine switch is an nfet
       with its source at or below 0.6 V.
     - * ``make sizing`` measures R_on of the nfet switches at all 15 points with the source at
         the string's upper half (Sizing, Figures at the 15 corner points).
       * The generator has the fine string at the bottom, and ``signoff run signoff/camref.toml`` (calibration bench on the schematic) meets the coverage row at
         every corner point, ss -20 C included (1.62 mV at most, at ff 85 C).
   * - R12
     - A plain W/L = 7.5/8 output A has about 0.6 GOhm of output resistance. At ss -20 C, I_BIAS
       falls 8% from the bottom to the top of the fine range and the fine full scale drops from
       864 mV to 795 mV.
     - minor
     - Both mirror outputs are self-cascoded.
     - * ``make characterise``: both self-cascoded outputs move by at most 0.045% from 0 to 1.2 V
         at every point (Current reference, Figures at the 15 corner points).
       * ``signoff run signoff/camref.toml`` (calibration bench on the schematic): I_BIAS at every picked code lies between 16.8 and 23.5 nA.
   * - R13
     - A 7.5/8 pfet pair gave 2.2% in 48 tt_mm samples. With the core's share added, sigma over
       mean of I_BIAS is about 2.5%, which a 40-sample estimate passes against the 3% limit only
       narrowly.
     - minor
     - Mirror devices of about 120 um2 bring it to about 1.9%.
     - * ``make sizing`` fits A_VT from a 40-pair tt_mm run and picks 4 x 3.75 / 8 mirror devices
         (120 um2), with sigma over mean of I_BIAS at 1.60% by hand sum (Sizing, Mismatch).
       * ``make characterise``: 120 um2 mirror devices and a 40-sample tt_mm run give sigma over
         mean of 1.87% (output A) and 1.85% (output B) (Current reference, Mismatch).
       * ``make sizing``: 100 copies of the drawn reference give 1.93% for output A, with the
         reference written from its placed cells (Sizing).
       * ``signoff run signoff/camref.toml`` (mc bench on the block's schematic, 40 samples):
         1.91% (I_BIAS) and 2.10% (iout) (Block benches).
   * - R14
     - Each ngspice process spends 4 to 5 s loading the kit and an operating point takes 17 to
       40 ms. The search then costs 6 to 14 CPU minutes over the 15 corner points and the whole
       sign-off 60 to 90, which is marginal for the 60-minute CI limit on two cores.
     - minor
     - The search stays in one ngspice process per corner point, and each issue's closing note
       gives the CI time.
     - * ``camref.ngspice.Session`` keeps one process a corner for the fit and the sizing
         checks. The CI run time is judged against its 60-minute limit in each closing note.
   * - R15
     - The kit silently changes circuits. A K = 8 core pair written with ``mult=8`` simulated as
       K = 1 and gave I_REF near 1 nA. ``m=`` multiplies but gives every copy the same mismatch
       sample. The fs section gives the slowest nfet, against the library's own comment, so a
       worst case argued at ss is not the worst.
     - serious
     - Matched devices are repeated instances, and every worst case is checked at all five
       sections.
     - * ``make sizing`` fits and simulates at all five sections and takes every worst case over
         all five; a size that a section cannot simulate is refused. The test
         ``test_model_error_fails`` runs the kit's model abort at ss.
       * The reference repeats every matched device as its own instance, and its 40-sample run
         draws each copy's own sample (Current reference, Mismatch). The mismatch rows are
         judged by the block's mc bench, one sample a run.
   * - R16
     - The medium step was sized with n = 1.35, but n of nfet_01v8 fits 1.46 to 1.91 depending on
       size. A stand-in bank sized for 10 mV gave 8.0 to 14.2 mV over the 15 points, over 14 mV at
       ss and fs 85 C.
     - minor
     - Omega is taken from the fit, the nominal step is 9 mV at 27 C, and the bank stays in weak
       inversion at every level.
     - * ``make sizing`` fits n_n (1.449 for 4 / 1 and 1.568 for 4 / 8 at tt 27 C) and gives
         simulated steps of 7.20 to 10.70 mV at every coarse level within headroom, with V_M(0)
         at most 0.435 V (Sizing, Figures at the 15 corner points).
       * ``signoff run signoff/camref.toml`` (calibration bench on the schematic): 7.20 to 10.70 mV.
       * ``make hand`` sets the hand steps, from each bank device's fitted n_n, against the
         simulated steps on every coarse level within headroom. Simulated over hand runs 0.885 to
         1.003, widest at tt 27 C on coarse 2 (8.74 mV against 9.82 mV).
   * - R17
     - With iout left open the supply row misses one I_REF (about 20 nA), and iout itself moves
       from 20.3 to 19.1 nA between 0 and 1.2 V. The mismatch bench had no defined code.
     - minor
     - Every bench holds iout at 0.6 V through a 0 V source, and the mc bench uses one fixed code.
     - * The reference's bench holds both outputs at 0.6 V through 0 V sources
         (benches/current_reference.spice.j2).
       * The calibration bench holds iout at 0.6 V (``camref/search.py``).
       * The startup, mc, line, noise and drift benches (``camref/bench.py``) hold iout at 0.6 V,
         and every one but startup holds the code for 1.2 V from ``camref/codes.toml``, which
         ``make codes`` writes and ``tests/test_codes.py`` checks against a fresh search.
   * - Second review, case 1
     - The sizing rule accepts a fine width when each coarse window passes the next level's floor
       by two LSBs (3.4 mV at -20 C). An eight-bit fine range (255 * 1.69 mV = 431 mV) scales
       with I_BIAS, whose expected sigma is 1.9%. On a chip 2 sigma low the fine range shrinks by
       431 mV * 2 * 1.9% = 16.4 mV, while one coarse V_GS falls only about 1.4 mV
       (n * v_th * ln(1 / 0.962) with n near 1.7), so the 3.4 mV overlap becomes an 11.6 mV gap
       and a target in its middle ends about 5.8 mV off against the 3 mV limit. Coarse diode
       mismatch adds to this. Coverage is simulated without mismatch and the mc bench uses one
       fixed code, so no row would catch it. These figures are by hand calculation, not
       simulated.
     - serious (our rating)
     - The overlap between coarse windows is sized for two LSBs plus 3 sigma of the fine range
       (I_BIAS and string mismatch), the coarse diode's V_T and M_CS's V_T at every corner point,
       and the code search is run on mismatch samples for the targets near each coarse floor.
     - * ``make sizing`` applies the margin (29.9 to 41.8 mV, with the simulated spread of
         I_BIAS since S4) and leaves 2.9 mV of spare on the block at fs -20 C with the low
         resistor (Sizing, Figures at the 15 corner points).
       * ``make studies``: 16 mismatch samples in each of six cases (tt 27 C, fs -20 C with the resistor
         nominal, low and high, ff 85 C low and high), 512 searches near the coarse floors, end
         at most 1.41 mV off, and the narrowest overlap is 12.1 mV (fs -20 C, low resistor) (Calibration, Coverage at the coarse boundaries in
         mismatch).
   * - Second review, S2
     - A fault planted in a netlist template stops failing its row once the block is laid out,
       because the extracted netlist comes from the layout. A template patch that opens the
       start-up branch leaves the drawn devices working, the extracted block settles in about
       0.04 ms and spec:startup passes, and only lvs fails. The same holds for a medium_linear
       patch that moves only the netlist.
     - serious
     - Each fault is planted in the data from which both views are written, with ``build = "make
       build"``, and no cell name changes under the patch. The start-up connection is the table
       ``STARTUP_NETS`` in ``camref/blocks/current_reference.py`` and the medium sizes are
       ``camref/sizes.toml``. The medium bank is named ``diode_parallel_5_medium`` for its role,
       where its name used to end in a hash of its sizes.
     - * ``signoff run signoff/camref.toml`` with the block laid out (every spec row now runs on
         the netlist extracted from camref's layout): startup_open is caught by spec:startup
         (4 ms at every corner point against 2 ms). The medium_linear fault was not caught in
         that run, because its build failed: the generator's straps found no way for fine[5]
         with the unit-size medium device in place. Code ports on a 3 um pitch mend it.
       * CI on a clean clone (commit 8fce1f0, the whole ``signoff run`` on the extracted block):
         startup_open failed spec:startup and medium_linear failed spec:medium_step (steps of
         4.9 to 30.9 mV against 6 to 14 mV at the 15 corner points).
       * CI on a clean clone (commit 35b8c72): the same two faults caught in the same way, with
         the same figures (4 ms at every corner point; steps of 4.9 to 30.9 mV).
   * - Second review, S1
     - signoff pairs schematic ports with layout labels by name, and judges their order only
       where the cell's entry has a ``ports`` line. Two ports swapped in camref's subcircuit
       line would then still match all 21 ports.
     - serious
     - Every laid-out block (current_reference, generator, camref) has a ``ports`` line in
       signoff/camref.toml with the order meant, and the fault swapped_ports swaps vref and iout
       in camref's subcircuit line and port list.
     - * ``signoff run signoff/camref.toml``: lvs passes current_reference/port_order,
         generator/port_order and camref/port_order as the configuration's ports.
       * CI on a clean clone (commit 35b8c72, exit 0 in 2165 s): the fault swapped_ports, with
         vref and iout swapped, is caught by lvs:camref/port_order.
   * - Second review, S3
     - If the overlap fix moves N_F from 8 to 9, shorting the MSB leaves an 8-bit string that
       covers every target, so spec:coverage passes under the fine-short fault.
     - serious
     - The missing overlap is taken from the coarse diode, and N_F stays the smallest width that
       tiles. The sizing refuses sizes whose string without its MSB leaves no gap over 6 mV at
       any corner point and resistor corner.
     - * ``make sizing`` keeps N_F = 8 and widens the coarse diode from 4 x 4 / 1 to 6 x 4 / 1.
         With the fine MSB clear the block leaves a gap of 231.9 mV at fs -20 C (Sizing,
         Chosen sizes). pytest ``test_short_gap_just_either_side_of_its_limit``.
       * CI on a clean clone (commit 35b8c72): the fine_short_coverage fault is caught by
         spec:coverage (110.8 mV at fs -20 C).
   * - Second review, S4
     - At fs -20 C the block's schematic gave 18.7 mV between the top of coarse level 0 and the
       floor of level 1 (17.7 mV at the low resistor corner with tc), where the sizing claimed
       32.6 mV, and one of 12 mismatch samples at the low resistor corner showed a 2.75 mV gap.
     - serious
     - Two causes were found. The hand model's I_BIAS is 2.3% above the drawn reference's at the
       -20 C points (15.37 against 15.02 nA at fs), which takes some 11 mV off the fine range,
       and the hand sum of the mismatch coefficients gives 1.60% for the spread of I_BIAS where
       the drawn reference gives 1.89%. The sizing now carries the simulated I_BIAS and LSB of
       each of 45 cases (15 points, three resistor corners), the larger spread and the fall of
       the mismatch mean, and it judges the windows on the block itself. The coarse diode went
       from 16 to 24 um: 20 um left -1.6 mV on the block (Sizing, Chosen sizes).
     - * ``make sizing`` (Sizing, Overlap: the hand model against the block). pytest
         ``test_hand_and_block_windows_agree`` and ``test_reference_spread_against_the_hand_sum``.
       * ``make studies``: the boundary study at fs -20 C with the resistor nominal, low and
         high and at ff 85 C low and high, with the overlap of every sample (Calibration).
   * - Second review, S5
     - At a held code for 1.2 V, vref moves 16 to 26 mV/V with the supply, because I_REF follows
       vdd by 4 to 6 %/V through M2's drain, and at ff 85 C the 1.2 V target ends 6.3 mV off at
       1.6 V.
     - minor
     - None for now. The binding rows are at 1.8 V and the background calibration recalibrates at
       the operating supply. An nfet cascode on the core pair is the fix if the line row becomes
       a limit.
     - * ``make crossings`` (Crossings, Supply): vref at the 1.2 V code moves 22.3 mV/V from 1.6
         to 2.0 V at tt 27 C, and the search run at each supply from 1.6 to 2.0 V leaves at most
         1.40 mV.
       * The line bench of ``signoff run`` (stretch row): 21.7 to 22.7 mV/V (Block benches).
   * - Second review, S6
     - The output resistance of vref is 7.6 MOhm at the 0.5 V code and 21.5 MOhm at the 1.2 V
       code, so a 100 pA load moves vref by 2.1 mV.
     - minor
     - The datasheet states the output resistance and the largest DC load, and the crossing
       study tables them.
     - * ``make crossings`` (Crossings, Output resistance of vref): 6.52 to 8.44 MOhm at the
         0.5 V code and 19.18 to 24.71 MOhm at the 1.2 V code over the 15 corner points, so
         40.5 pA of DC load moves vref by 1 mV at worst. The tt 27 C figure at the 1.2 V code
         agrees with an ac analysis within 10% (pytest
         ``test_output_resistance_against_an_ac_analysis``).
       * The datasheet view is not built yet (signoff/pending).
   * - Search against the best code
     - At tt 27 C the search ended up to 1.08 mV further off than an exhaustive sweep (1.02 V:
       coarse 0 medium 5 fine 254 against coarse 1 medium 4 fine 60, 0.029 mV), because a target
       near the top of a coarse window was never tried on the next level.
     - minor
     - The search now predicts every target's code in every window from a fitted model of the
       windows and checks the best predicted windows (third round, T3), so no coarse level is
       left out.
     - * pytest ``tests/test_search_sweep.py`` in CI on commit 76b9bc0: on the schematic at
         tt 27 C, ss -20 C and fs -20 C with the low resistor, no target ends more than 0.1 mV
         further off than the sweep's fine search in any window within reach. The pending row
         tests:search_against_sweep is gone.
       * ``make studies`` on commit 3950567 gives the cross-check of the search as built
         (the document Calibration).
   * - Third round, T2
     - Body effect on the diodes above the fine string bows it by up to 4 mV across a window, so
       a straight line a window leaves -2.8 to +1.5 mV at tt 27 C and -3.9 to +2.0 mV at ff 85 C
       on the schematic, and a floor and a slope cannot meet model_error.
     - serious
     - The behavioural model holds a floor, fine LSB and curvature for each window, each a
       quadratic in temperature through the fitter's readings at -20, 27 and 85 C
       (``camref/model_fit.py``, ``veriloga/camref.va``). The calibration bench fits each window
       as a cubic in the fine code, with one offset for each fine bit's switch shared by every
       window (``camref/window_model.py``).
     - * CI on commit 1c5f55b: model_error at most 0.4947 mV (tt 85 C) and model_error_unfitted
         at most 0.4674 mV (tt 60 C) at the 71 codes of the code table, against the extracted
         block; SIGNOFF PASS.
       * CI on commit 76b9bc0: the calibration bench's fit missed its own readings by at most
         0.084 mV and its checks by at most 0.091 mV at the 24 corner points on the extracted
         block. pytest ``test_window_model_fits_a_bowed_string_with_offsets``.
       * CI on commit 4f52936, with the second pass of U1: at most 0.054 mV on its own readings
         and 0.139 mV at the checks.
   * - Third round, T3
     - A prediction from two readings lands 1 to 3 codes off, ngspice's ``op`` starts from its own
       guesses whatever ran before, the medium_linear and fine_short_coverage faults repeat the
       whole search, and code (1, 5, 126) at tt 27 C returns vref 1.850 V and I_BIAS -0.138 A
       without an ngspice error, which the bench accepted.
     - serious
     - The search fits every window from its floor, three shares and the code past the top
       target, and the carries of the lowest window, checks only the windows that the fit cannot
       rule out, and runs in one ngspice process a corner point. No warm start is kept: a ``dc``
       step from the last solution took 41 to 47 iterations for two points, as many as two
       fresh ``op`` runs. A reading with I_BIAS outside 10 to 40 nA, vref at or above vdd or a
       supply current that is not positive is solved again by gmin stepping and otherwise fails
       the bench. The steps bench reads only the floors, and the row medium_step_floors judges
       the medium_linear fault on it. Where the fit misses its own readings by over 1 mV (a
       shorted fine MSB misses by 15 mV), no window is checked.
     - * CI on commit 76b9bc0: 157 to 208 operating points a corner point against the earlier
         488, 3830 to 8197 Newton iterations, no reading retried, every binding row met at the
         24 points, and all seven faults caught (medium_linear by medium_step_floors at
         31.0 mV, fine_short_coverage by coverage at 113.7 mV). CI took 99.2 core-minutes.
       * CI on commit 4f52936: 150 to 217 operating points a corner point with the second pass
         of U1, 3897 to 8556 Newton iterations, no reading retried, and all seven faults caught.
       * pytest ``test_false_operating_point_of_the_schematic_is_refused`` reads (1, 5, 126) at
         tt 27 C on the schematic, retries it once and gets vref 1.206 V.
       * pytest ``test_first_medium_step_against_two_operating_points_by_hand``: the steps
         bench's first step at tt 27 C against two operating points of a deck of its own,
         within 0.1 mV.
   * - Mutation draw, gate length
     - A random layout-mutation draw of the primitives (12 mutations) left two survivors. One gate
       finger of mirror_pfet_w3p75_l8_abba and one of pair_nfet_w4_l8_bbb_bab_bbb, each drawn
       0.16 um short (7.84 um against 8 um), passed signoff's drc and lvs and the guard-ring rule.
       LVS merges the fingers of a device and compares sizes within 1%, and one finger of four
       drawn 2% short is 0.5% of the device.
     - serious (our rating)
     - ``camref/fingers.py`` compares every drawn gate finger's W and L with the per-finger sizes
       of the cell's schematic, to the nanometre, and ``make rules`` runs it after the guard-ring
       rule on every built layout.
     - * pytest ``tests/test_fingers.py`` plants both mutations on copies of the built GDS and
         checks that they fail, as do fingers 5 nm long or short. CI runs ``make rules``.
   * - Mutation draw, resistor ring
     - A layout-mutation draw of the block (seed 20261225, 12 mutations) left two survivors, both
       in the P+ ring of res_array_b1_u34_l13p81 (instance ``resistor`` of current_reference). A
       0.6 um gap cut across the ring's bottom side at (74.595, 0.45) um passed signoff's drc and
       lvs and the guard-ring rule, while the same cut in the start-up cell's ring at
       (106.35, 0.45) um failed the rule. The rule judged only rings round nfet and pfet
       diffusion, and this ring holds only the 36 xhigh_po strips.
     - minor (our rating)
     - The guard-ring rule also requires every poly resistor body (66/13) to lie in a closed P+
       ring, as an nfet must, because every resistor array is drawn inside a P+ ring of its own.
     - * pytest ``test_gap_in_any_ring_of_the_block_fails`` cuts each side of all 12 rings of
         the flattened block and requires the rule to fail all 48 copies, the cut at
         (74.595, 0.45) um among them. CI runs ``make rules``.
   * - Mutation draw, ring contact
     - The second survivor deleted one of the 282 mcons of the same ring at (58.69, 10.46) um.
       No check sees it: the cuts are not a rule of their own, LVS finds every net and device
       unchanged, and pex extracts capacitance only.
     - minor (our rating)
     - None. 281 cuts stay in parallel between li and metal1 (+0.12 mOhm on 33 mOhm, from the
       contact resistances of Magic's sky130A extraction), on a tap that carries no DC current.
     - * Listed in ``signoff/pending`` as review:ring_mcon_deleted.
   * - Fourth round, U1
     - On a smooth window model with 0.3 mV added to codes 10 to 50 of window (1, 0) only, the
       search returned (1, 3, 32) at +0.244 mV for 0.89 V while (1, 0, 46) lies at -0.016 mV,
       because the fit predicted -0.316 mV there and the stop rule skipped it. No check lands in
       the bump, so the fit's error never grows, and running the targets again with the final
       error alone skips the same window.
     - medium
     - Once every target is checked, the targets run again. Each reads its first skipped window
       once where that window's prediction lies within 0.1 mV of the best reading and no check
       has read the window within 8 fine codes, and the pass repeats while the fit's error grows.
       Each target's line prints the predicted distance to its first skipped window.
     - * pytest ``test_a_bump_between_the_fitted_readings_is_found``: (1, 0, 46) is picked and
         the fit's error ends at 0.3 mV.
       * Over 96 such bumps (every window, starts 0 to 210 by 30) the targets more than 0.1 mV
         off the sweep fell from 12 to 4. pytest ``test_a_bump_that_no_check_reads_is_found``
         holds one of the four, (1, 2) bumped at codes 60 to 100 for 0.94 V, and fails; it is
         listed as tests:search_unseen_bump.
       * The calibration bench on the extracted block by hand: tt 27 C 157 to 172 operating
         points, ss -20 C with the high resistor 144 to 150, ff 85 C with the low resistor 180
         to 202, and no target worse than before.
   * - Fourth round, U2
     - window_top read (c, 5, 0) and (c, 5, 16) of a coarse level whose floor lay above the
       headroom, and the bench counted those readings as checks (74 and 75 checks printed for
       71 targets at ss_res_high -20 C and ff_res_low 85 C).
     - low
     - window_top stops at a floor above the headroom, and the summary line counts the readings
       for floors and fit, for checks and for the window tops apart.
     - * pytest on a model whose coarse step is 0.56 V: only (2, 0, 0) is read above coarse 1,
         coarse 2 prints ``top >1.4 V``, and the printed checks equal the sum of the targets'
         checks.
   * - Fourth round, U3
     - At code (1, 5, 126) at tt 27 C on the schematic the held-code deck converges to vref
       1.850 V, I_BIAS -0.138 A and a negative supply current. The startup, mc, line, noise and
       drift benches checked only the zero state, and the search's bench ran the zero-state check
       before the physical one, so a false point with iout under 1 nA had no retry.
     - medium
     - The search's bench and every held-code bench read an operating point through one function
       (``camref.search.physical_point``): the physical check, the gmin-stepping retry in the
       same ngspice process (so an mc sample keeps its mismatch), and then the zero-state check.
       The noise bench no longer depends on ngspice's plot numbers, which a retry shifted.
     - * pytest through the held-code benches at (1, 5, 126) at tt 27 C on the schematic: the mc
         bench prints the retry and reads vref 1.206 V, and the noise bench reads its total after
         the retry.
       * pytest with stand-in sessions: the order of the checks, a point still false after the
         retry, iout under 1 nA on a false point, and a garbled reading.
   * - Fourth round, U4
     - The key of a stored simulation result held only its function's arguments, and only tt
       27 C was rerun fresh, so with the low and high resistor corners swapped in the model
       header the sizing replay still reproduced the sizes file and the document Sizing.
     - medium
     - Each stored run carries a digest of every model header it was made with: the header's
       text with the kit's path written as $PDK_ROOT, and every kit file that its .lib and
       .include lines reach. A stored run whose header now differs is refused.
     - * pytest ``test_stored_runs_are_refused_with_the_resistor_corners_swapped`` applies that
         swap as a patch to a copy of the package, and the replay is refused at block_windows,
         ff -20 C with the high resistor.
       * ``make cases`` wrote the stored runs again with their headers, every result identical
         to the one stored before.
   * - Fourth round, U5
     - The margins, the block benches, the hand comparison and rows T2 and T3 quoted the CI run on
       76b9bc0, and the search and the startup run changed after it. The studies, crossings,
       extracted-generator and wire-resistance sections had not been run again.
     - low
     - Every generated section was run again on the current code and names its run.
     - * The margins, the document Block benches and the hand comparison (245 figures, 0 misses)
         read back the whole ``signoff run`` of the closing CI of this round, on commit 8bd410a,
         after the start-up transients moved to reltol 1e-4 (sign-off budget, below); every
         figure equals that of the CI on 1f29e04. Rows T2 and T3 give the figures of the CI on
         4f52936, whose calibration readings 1f29e04 and 8bd410a leave unchanged.
       * ``make studies`` on 3950567: the search within 0.1 mV of the sweep on 71 of 71 targets
         at tt 27 C, ss -20 C and fs -20 C with the low resistor.
       * ``make crossings`` on 0a9e779 (80 runs, none failing), again after the start-up
         transients moved to reltol 1e-4; ``make extracted-generator`` on the layout of b865941
         and ``make wire-resistance`` on dd70025, whose readings the saved-vector deck leaves
         unchanged.
   * - Fourth round, studies' fine search
     - The cross-check's fine search interpolates between the closest codes read on either side
       of the target, so a carry whose step falls can hide a better code past its bracket.
     - low
     - A walk out from the bracket across carries was built and caught falls under one LSB, but
       it took the sweep test from about 15 to 28 core-minutes (2450 readings at its three points
       against 1779), past the CI budget, so it was not taken. The block's string is monotone
       by design (the body effect of the coarse diodes raises every step), and the search's own
       window fit carries an offset for every fine bit.
     - * pytest ``test_a_better_code_past_a_falling_carry_is_found`` fails on a string whose MSB
         carry falls 0.8 LSB, and is listed as tests:studies_falling_carry.
   * - Fourth round, sign-off budget
     - camref's CI took 87.6 to 94.4 core-minutes, more than the 75 that leave room for the
       behavioural model's bench and the second ring under the plan's 115. Every fault rebuilt
       the whole library, the calibration bench spent a fifth of its time keeping a vector for
       each of the extracted block's nodes at every operating point, the start-up transients
       ran at the operating points' reltol of 1e-5, and numpy's thread pool spun in every
       Python process beside the benches.
     - minor (our rating)
     - Each fault runs ``make rebuild``, which keeps a primitive whose Magic script is unchanged.
       The search's deck keeps only vref and the three supply currents, which gives the same
       readings to the last digit. The transients (start-up bench, power-up run) run at reltol
       1e-4 and the operating points stay at 1e-5. ``.ci/run`` sets one BLAS thread a process.
       No gate changed: the sweep test keeps its three points and every fault its row.
     - * CI on commit 1f29e04: 72.6 core-minutes (install and build 0.8, rules and extract 0.1,
         pytest 18.0, ``signoff run`` 52.8, hand comparison 1.0) in 1785 s, against 94.4 on
         35d4f9b. The calibration bench alone at tt 27 C took 46.3 core-seconds against 57.3.
       * CI on commit 8bd410a, the closing run of this round, from a clean clone with an empty
         HOME on a quiet 8-core host: 57.0 core-minutes (install and build 0.7, rules and extract
         0.1, pytest 13.0, ``signoff run`` 42.7, hand comparison 0.6) in 1263 s, SIGNOFF OPEN on
         the two model rows alone. The calibration bench alone at tt 27 C (signoff's header and
         extracted netlist) took 38.8 core-seconds. The same commit took 77.6 and 78.4
         core-minutes on the host of the day before, whose calibration bench took 40.8
         core-seconds, 5% more than here against 36% more for the whole CI: the bench alone does
         not tell a host's speed under eightfold load, and the budget was not met there.
       * pytest ``test_saved_vectors_leave_the_reading_unchanged`` reads one code with and
         without the save line; ``test_settling_against_a_plain_transient`` holds the start-up
         bench within 20% of a transient of its own at reltol 1e-5 and a 1 us step.
   * - Third round, T5
     - nfet_01v8 and pfet_01v8 at W 0.42 um and L 20 um run at tt and abort ngspice at ss
       ("Fatal: Pclm = -0.0043"), so a cell of that size passes DRC and LVS and then voids every
       ss bench.
     - medium
     - Before ``python -m camref.cells`` or ``camref.cells.write`` draws a primitive, every
       transistor size of its netlist is checked against the kit's model bins in the five corner
       sections of the combined library (``camref/model_bins.py``). The check takes the bin that
       holds W and L, scales its parameters with the effective size at each corner as BSIM4
       does, and refuses the size in one line that names the corner when a parameter that BSIM4
       treats as fatal leaves its range. ``UnitTransistor`` runs the same check when it is made,
       so the build's own cells are checked too, and the 33 cells of the library pass it.
     - * pytest ``test_t5_size_is_refused_at_ss`` refuses both kinds at ss (nfet Pclm -0.004323),
         and ``test_ngspice_aborts_at_ss_on_the_t5_size`` runs ngspice at ss on that nfet, which
         stops with "Fatal: Pclm = -0.00432268 is not positive".
       * pytest ``test_width_just_inside_and_just_outside_the_pclm_edge_at_ss`` (L 20 um: W 0.43
         runs, W 0.425 is refused) and ``test_length_just_inside_and_just_outside_the_last_bin``
         (L 20.195 runs, L 20.2 is refused), with each fatal rule at its limit on a synthetic kit
         and a missing, cut short or garbled model file failing.
       * pytest ``test_unit_transistor_of_the_t5_size_is_refused_when_made``.
   * - Library use, imports
     - The package's imports ran in two circles, one through nine modules round the sizing and
       one between the guard ring and the unit transistor, and sizing.py held 1110 lines.
     - minor (our rating)
     - The size records are in ``camref/records.py`` below the cells. The sizing is the package
       ``camref/sizing`` above the blocks and the search, split into equations, kit runs,
       reference runs, window runs, the choice of sizes and its output, and the characterisation
       sits above it. The drawing steps that the transistor and the guard ring share are in
       ``camref/cells/drawing.py``.
     - * pytest ``tests/test_imports.py`` walks every module, imports inside functions included,
         and fails on any circle; planted two- and three-module circles fail, and a file that
         does not parse fails.
       * ``make build`` on the split package wrote the same netlists and Magic scripts as main's.
   * - Third round, bias tree
     - Checked and found sound in the third round: the self-cascode (bottom 6.4/20, top 16/0.5 to
       40/0.5 at 20 nA) held the ratio at 0.6 V within 0.1% and the compliance from 0.3 to 1.5 V
       within 0.46%, and cascode_bypassed moved its output by 9.6 to 13%.
     - none
     - The tree was built as reviewed. The sizing step (``make bias-tree-sizing``) keeps the
       bottom at 4 fingers of 1.6/20 and chose the top at 4 fingers of 8/0.5, the narrowest for
       which every bottom drain stays at least four v_th above vss at the 15 corner points and
       three inputs (least 4.18 v_th, ff -20 C, 10 nA).
     - * ``signoff run signoff/bias_tree.toml`` on de852c4, after extraction: SIGNOFF PASS, ratio
         1.0006 at worst, compliance 0.46% at worst (ff -20 C), settling 0.163 ms, mismatch at
         most 1.13% of 2%, both faults caught. The document Bias tree gives the run's table and
         the crossing case.
   * - Third round, T1
     - Two stacked nfet diodes at 2.5 nA spread V_R1 - V_R2 from about 0.55 to 1.4 times its tt
       27 C value and C_P moves by 12% each way, so a period centred at 0.72 ms passes 1 ms at
       ss_res_high -20 C, and one centred lower meets comparator delays of 12 to 16% of the
       period at 85 C and fails period_formula.
     - serious
     - The sizing step (``make oscillator-sizing``) measures the spread at the 21 corner points
       before layout and sizes C_P from it: V_R1 - V_R2 spread only 0.78 to 1.19 times with
       diodes of 1/4 um, so the equal diodes stayed, and C_P is 24.245 um square (1.19 pF). The
       comparator drives only a current-starved stage. Its delay is 4.8 to 7.0 us a half period
       on the schematic, over the plan's 6 us at 13 of 21 points, and neither a tail of ib / 2
       (supply 13.5 to 14.5 nA) nor doubled stage limits (the -20 C points broke) was kept.
     - * Sizing run on ae55021 (the document Oscillator, section Sizing): period 0.375 to
         0.667 ms and period_formula 1.033 to 1.076 on the schematic.
       * ``signoff run signoff/oscillator.toml`` on c1e6857, after extraction: period 0.420 to
         0.713 ms (met), period_formula 1.085 to 1.178 (missed at 17 of 21 points, listed as
         oscillator:spec:period_formula in signoff/pending), both faults caught.
   * - Datasheet, load on vref
     - The startup row was met unloaded, but the pin table offered vref for any capacitor.
     - minor (our rating)
     - The pin table and Operating conditions bound the capacitor by the startup row.
     - pytest ``tests/test_datasheet.py``
