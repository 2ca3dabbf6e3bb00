Current reference
=================

The reference is a weak-inversion beta multiplier. M1 is a diode-connected nfet_01v8 and M2 is 8 like units in parallel whose common source sits on a res_xhigh_po resistor, so I_REF R = n v_th ln K less the body rise of M2's source. A 1:1 pfet mirror closes the loop and copies I_REF to output A (ibias, which biases the generator) and output B (iout). Every mirror branch is self-cascoded: a long top device sets the current and a short, wide cascode under it holds the top device's drain, so an output moves by well under 0.1% from 0 to 1.2 V.

The core can also sit with no current, which only leakage leaves, and that takes milliseconds. During the supply ramp an nfet used as a capacitor couples node st towards vdd, MS1 pulls the mirror gate down and the core conducts. MS2, a copy of M1, then discharges st, so MS1 is off in operation and the branch draws only leakage. Every start-up device is an nfet.

Every figure below comes from one run of ``python -m camref.characterise --out build/characterise --write`` (``make characterise``), on the schematic and on the netlist that ``signoff extract signoff/camref.toml current_reference`` extracts from the layout. The benches are benches/current_reference.spice.j2 (one ngspice process a corner point: operating point, a dc sweep of each output with the other held at 0.6 V, and the start-up transient) and benches/current_reference_mismatch.spice.j2. This document is generated, so edit the generator and run it again.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Function
   * - vdd
     - 1.8 V supply
   * - vss
     - ground and substrate
   * - ibias
     - output A, I_REF sourced from vdd into the generator
   * - iout
     - output B, I_REF sourced from vdd, compliance 0 to 1.2 V

Sizes
-----

W / L in um for one finger; a finger count means repeated instances.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Note
   * - M1
     - 4 / 8 nfet
     - diode
   * - M2
     - 8 x 4 / 8 nfet
     - K = 8
   * - R
     - 34 strips of 0.35 / 13.81 res_xhigh_po
     - sizes.toml
   * - Mirror top devices
     - 4 x 3.75 / 8 pfet
     - 120 um2 a branch
   * - Mirror cascodes
     - 4 x 4 / 0.5 pfet
     - one under each top device
   * - Start-up capacitor
     - 4 / 4 nfet
     - gate on vdd
   * - MS1
     - 0.42 / 1 nfet
     - pulls the mirror gate down
   * - MS2
     - 1 / 8 nfet
     - discharges st

Figures at the 15 corner points
-------------------------------

Both outputs are held at 0.6 V. The supply current contains the core's two branches and both outputs. The start-up current is the drain current of MS1 and MS2 in operation. Compliance is the largest departure of an output from its value at 0.6 V over 0 to 1.2 V. Settling is the time after the end of the 10 us supply ramp at which the output last lies outside 1% of its operating-point value, in a 10 ms transient from zero.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - I_REF (nA)
     - Output A (nA)
     - Output B (nA)
     - Supply (nA)
     - Start-up (pA)
     - Compliance (%)
     - Settling (us)
   * - tt
     - -20
     - 16.82
     - 16.82
     - 16.82
     - 67.3
     - 0.002
     - 0.036
     - 37.1
   * - tt
     - 27
     - 19.75
     - 19.75
     - 19.75
     - 79.0
     - 0.082
     - 0.030
     - 32.8
   * - tt
     - 85
     - 23.47
     - 23.47
     - 23.47
     - 93.9
     - 2.045
     - 0.027
     - 29.6
   * - ss
     - -20
     - 16.81
     - 16.81
     - 16.81
     - 67.2
     - 0.001
     - 0.040
     - 36.1
   * - ss
     - 27
     - 19.74
     - 19.74
     - 19.74
     - 78.9
     - 0.054
     - 0.034
     - 33.9
   * - ss
     - 85
     - 23.45
     - 23.45
     - 23.45
     - 93.8
     - 1.453
     - 0.030
     - 31.0
   * - ff
     - -20
     - 16.84
     - 16.84
     - 16.84
     - 67.4
     - 0.004
     - 0.032
     - 36.1
   * - ff
     - 27
     - 19.77
     - 19.77
     - 19.77
     - 79.1
     - 0.141
     - 0.027
     - 32.4
   * - ff
     - 85
     - 23.49
     - 23.49
     - 23.49
     - 94.0
     - 3.164
     - 0.024
     - 30.3
   * - sf
     - -20
     - 16.81
     - 16.81
     - 16.81
     - 67.3
     - 0.009
     - 0.044
     - 35.6
   * - sf
     - 27
     - 19.75
     - 19.74
     - 19.74
     - 79.0
     - 0.289
     - 0.037
     - 34.3
   * - sf
     - 85
     - 23.47
     - 23.47
     - 23.47
     - 93.9
     - 5.856
     - 0.032
     - 30.7
   * - fs
     - -20
     - 16.83
     - 16.83
     - 16.83
     - 67.3
     - 0.000
     - 0.030
     - 36.6
   * - fs
     - 27
     - 19.76
     - 19.76
     - 19.76
     - 79.0
     - 0.024
     - 0.025
     - 34.4
   * - fs
     - 85
     - 23.48
     - 23.48
     - 23.48
     - 93.9
     - 0.712
     - 0.023
     - 30.1

I_REF lies between 16.81 nA (ss -20 C) and 23.49 nA (ff 85 C), inside the 10 to 40 nA asked of I_BIAS. The slowest start-up is tt -20 C, settled 37 us after the ramp against the 2 ms allowed, and the start-up branch draws at most 5.9 pA (sf 85 C) against 2 nA.

ngspice drops the temperature coefficients of res_xhigh_po, so the current above rises only with n v_th. With the model card's tc1 and tc2 of the strip's body and heads applied by hand (the simulated current scaled by the ratio of simulated to tempered resistance) I_REF at tt becomes:

.. list-table::
   :header-rows: 1

   * - T (C)
     - Simulated (nA)
     - With tc1 and tc2 by hand (nA)
   * - -20
     - 16.82
     - 15.07
   * - 27
     - 19.75
     - 19.85
   * - 85
     - 23.47
     - 27.24

Layout
------

The layout places the primitives of the catalogue as cells of their own, each in its own guard ring: the core pair in common centroid with a ring of dummies, the resistor array with a dummy strip at each end and the start-up cell along the bottom, the cascode row above them and the top row of the mirror above that. Both rows are ABCDDCBA gate arrays with end dummies. Straps run on metal2 and metal3 between the cells, and the ports are labelled on metal3 at the left edge. The shapes that the layout code draws span 154.7 um by 75.7 um (11713 um2). Magic adds the implants around the taps, so the cell's box in the GDS, which signoff's area figure measures, is a little larger.

After extraction
----------------

The extracted netlist is flat and renumbers its devices, so I_REF there is half of what the supply delivers beyond the two outputs, and the start-up branch's own current is not read. On the schematic that figure and M1's drain current differ by at most 0.01% at any corner point. The change is the extracted I_REF over the schematic's.

.. list-table::
   :header-rows: 1

   * - Corner
     - T (C)
     - I_REF (nA)
     - Change (%)
     - Output A (nA)
     - Output B (nA)
     - Supply (nA)
     - Compliance (%)
     - Settling (us)
   * - tt
     - -20
     - 16.82
     - -0.01
     - 16.82
     - 16.82
     - 67.3
     - 0.036
     - 40.9
   * - tt
     - 27
     - 19.75
     - -0.01
     - 19.75
     - 19.75
     - 79.0
     - 0.030
     - 36.7
   * - tt
     - 85
     - 23.50
     - +0.13
     - 23.50
     - 23.50
     - 94.0
     - 0.027
     - 33.4
   * - ss
     - -20
     - 16.81
     - -0.01
     - 16.81
     - 16.81
     - 67.2
     - 0.040
     - 41.6
   * - ss
     - 27
     - 19.73
     - -0.01
     - 19.74
     - 19.74
     - 78.9
     - 0.034
     - 37.7
   * - ss
     - 85
     - 23.48
     - +0.13
     - 23.49
     - 23.49
     - 93.9
     - 0.030
     - 32.8
   * - ff
     - -20
     - 16.84
     - -0.01
     - 16.84
     - 16.84
     - 67.4
     - 0.032
     - 39.6
   * - ff
     - 27
     - 19.77
     - -0.01
     - 19.77
     - 19.77
     - 79.1
     - 0.027
     - 38.0
   * - ff
     - 85
     - 23.52
     - +0.13
     - 23.52
     - 23.52
     - 94.1
     - 0.024
     - 34.1
   * - sf
     - -20
     - 16.81
     - -0.01
     - 16.81
     - 16.81
     - 67.3
     - 0.044
     - 40.3
   * - sf
     - 27
     - 19.74
     - -0.01
     - 19.74
     - 19.74
     - 79.0
     - 0.037
     - 36.5
   * - sf
     - 85
     - 23.50
     - +0.13
     - 23.50
     - 23.50
     - 94.0
     - 0.032
     - 33.5
   * - fs
     - -20
     - 16.83
     - -0.01
     - 16.83
     - 16.83
     - 67.3
     - 0.030
     - 40.8
   * - fs
     - 27
     - 19.76
     - -0.01
     - 19.76
     - 19.76
     - 79.0
     - 0.025
     - 38.2
   * - fs
     - 85
     - 23.51
     - +0.13
     - 23.51
     - 23.51
     - 94.0
     - 0.023
     - 32.8

After extraction I_REF lies between 16.81 nA (ss -20 C) and 23.52 nA (ff 85 C), and the slowest start-up (ss -20 C) settles 42 us after the ramp.

Mismatch
--------

40 copies of the reference in the kit's tt_mm section at 27 C, seed 5, each drawing its own sample, once for each netlist.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Output
     - Mean (nA)
     - sigma / mean (%)
   * - schematic
     - A (ibias)
     - 19.68
     - 1.81
   * - schematic
     - B (iout)
     - 19.66
     - 1.97
   * - extracted
     - A (ibias)
     - 19.79
     - 1.71
   * - extracted
     - B (iout)
     - 19.82
     - 1.60

The 3% allowed for either output holds. Forty samples estimate sigma to about 11%, so a figure under 2.7% passes with some margin.
