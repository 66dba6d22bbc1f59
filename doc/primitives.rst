Primitives
==========

Every primitive is one function in ``gaunt/primitives/`` that places the kit's PCells on laygo2
grids, routes them and closes a ptap ring around them. The caller gives every net and every size, so
a planted fault in a parameter file still builds a clean layout. Each module also gives the keys of
its parameter file and its schematic and testbench, and ``gaunt.build`` finds it by name.

Routes of a net pair are drawn alike: every strap of a pair runs to the outer bus, so both nets have
the same length on every metal and the same via count, which ``make check-layout`` measures on the
GDS. Device names are written on the TEXT layer at each npn13G2's centre for the ring check.

.. list-table:: Primitives and their signed-off cells
   :header-rows: 1

   * - primitive
     - cells
     - contents
   * - ``degenerated_pair``
     - degpair_eq, degpair_uneq
     - two npn13G2 devices of parallel Nx = 1 instances in ABBA order, RE from each emitter to the
       midpoint as an rppd array given per side, emitters out for split tails
   * - ``switching_quad``
     - quad, quad_reversed
     - two switch pairs (Nx = 4) with crossed collectors, so the p pair's out device reaches the n
       output; the base net of every device is the caller's, and quad_reversed swaps one pair's
   * - ``cascode_pair``
     - cascode
     - two npn13G2 (Nx = 4) on one base strap
   * - ``load_array``
     - load_rppd, load_rsil
     - series and parallel units of one rppd or rsil unit with a dummy at each end, tied to the ring,
       and heads and vias checked against the caller's current
   * - ``differential_route``
     - route_crossed
     - two mirrored tracks with crossings; at a crossing each net gets a bridge of the same length
       on the next metal, so lengths and via counts stay equal per layer
   * - ``substrate_ring``
     - ring_bias
     - the closed ptap ring that every other primitive uses, here around a diode-connected bias device
   * - ``bias_group``
     - bias_group
     - the core's whole bias in one ring: Rref over the diode-connected reference device and its tail
       unit, drawn as in ring_bias, and the cascode divider beside it; heads, straps, the VCC bar and
       the ring are checked or sized against the reference and divider currents given by the caller

Results
-------

Each cell is DRC-clean on the kit's deck and LVS-clean, and its testbench is judged on Magic's
extracted netlist. The table gives the figures of ``signoff run signoff/primitives.toml`` at commit
124f4ea, against windows set from hand values in ``signoff/primitives.limits.toml``.

.. list-table:: Primitive figures on the extracted netlists
   :header-rows: 1

   * - cell
     - figure
     - tt
     - slow
     - fast
   * - degpair_eq
     - differential transconductance (mS), hand 10.0
     - 9.33
     - 8.59
     - 10.10
   * - degpair_uneq
     - differential transconductance (mS), hand 13.1
     - 12.01
     - 10.99
     - 13.10
   * - quad
     - share of both tails at the outputs (%), hand 100 alpha
     - 99.81
     - 99.24
     - 99.95
   * - quad_reversed
     - share of both tails at the outputs (%), hand 50 alpha
     - 49.91
     - 49.74
     - 49.98
   * - quad_reversed
     - reversed pair's step at its crossed output (%)
     - 0.05
     - 0.52
     - 0.00
   * - cascode
     - collector over emitter current (%), hand beta/(beta + 1)
     - 99.82
     - 99.47
     - 99.95
   * - load_rppd
     - resistance (ohm), hand 45.0, 49.7 and 40.8
     - 44.92
     - 49.59
     - 40.71
   * - load_rsil
     - resistance (ohm), hand 18.4, 26.6 and 13.1
     - 18.36
     - 26.53
     - 13.03
   * - route_crossed
     - capacitance mismatch of p against n (%)
     - 0.34
     - 0.34
     - 0.34
   * - ring_bias
     - VBE at 0.625 mA (mV)
     - 854.3
     - 785.9
     - 896.6
   * - bias_group
     - reference current (mA), hand 0.635, 0.549 and 0.741
     - 0.635
     - 0.544
     - 0.744
   * - bias_group
     - vbt (V), hand -3.361, -3.250 and -3.504
     - -3.339
     - -3.206
     - -3.498
   * - bias_group
     - vcas (V), hand -0.349, -0.326 and -0.373
     - -0.349
     - -0.326
     - -0.373
   * - bias_group
     - divider current (mA), hand 0.999, 0.848 and 1.174
     - 1.002
     - 0.851
     - 1.177

The bias_group rows come from ``signoff run signoff/primitives.toml`` at commit adca766.

Notes
-----

- signoff's LVS refuses a cell with wires only, so ``route_crossed`` carries an rppd unit from each
  net to the ring at each end.
- Via arrays are held to three rows and three columns, because larger arrays fall under the wider
  cut spacing of rules V1.b1 and Vn.b1.
- The current limits of the load arrays (Metal1 1 mA/um, Metal2 2 mA/um, Via1 0.4 mA a cut, contacts
  0.3 mA each, rppd 1.2 mA/um) are those of the SG13G2 Process Specification, sections 2.8 and 2.15,
  which states them for 105 C.
- The transconductance of the degenerated pair is 7 % under its hand value at the typical corner,
  because the hand value leaves out the devices' own emitter and base resistance.
- The bias group is 17.4 um by 44.3 um. Its design currents are those of the core's fast corner
  (0.745 mA in the reference and 1.19 mA in the divider, from an operating point of
  ``cells/amux_core.spice``), rounded up to 0.75 mA and 1.2 mA. Both return through the ring to the
  vee pin, so its ring is 1.95 um wide.
- The bias group's testbench reads the reference current from a second copy of the cell whose vcas is
  held at VCC by a source of its own. That copy's Rcas1 has no voltage across it, so its supply carries
  the reference current alone, and the divider current is the first copy's supply less that.
