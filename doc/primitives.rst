Primitives
==========

Every primitive is one function in ``gaunt/primitives/`` that places the kit's PCells on laygo2
grids, routes them and closes a ptap ring around them. The caller gives every net and every size, so
a planted fault in a parameter file still builds a clean layout. Each module also gives the keys of
its parameter file and its schematic and testbench, and ``gaunt.build`` finds it by name.

Routes of a net pair are drawn alike, so both nets have the same length on every metal and the same
via count, which ``make check-layout`` measures on the GDS. Most pairs get this by running every strap
to the outer bus. The Gm emitter nets (the pair's emitters and the tail array's collectors) must not
lie under each other's bus, so there every strap ends at its own bus and a piece under the shorter
net's own bus makes up the difference (Emitter nets, below). Device names are written on the TEXT
layer at each npn13G2's centre for the ring check.

A block places primitives as subcells: ``gaunt.gds.template`` turns a design into a laygo2 template,
and ``gaunt.gds.write`` takes the placed designs as its cells and writes one cell for each, however
often it is placed. Each placement carries its instance name in GDS property 61, the property that
Magic reads as a cell use's name. The layout checks name a device or pin label under a placement by
the instance names down to it, then the label (``gm1/QA0``, ``gm1/c_p``), so two placements of one
primitive give distinct names and a check section can name either. A placement without the property
is named by its cell. Labels of the top cell keep their own names, so a flat cell reads as before.

.. list-table:: Primitives and their signed-off cells
   :header-rows: 1

   * - primitive
     - cells
     - contents
   * - ``degenerated_pair``
     - degpair_eq, degpair_uneq, degpair_core
     - two npn13G2 devices of parallel Nx = 1 instances in ABBA order, RE from each emitter to the
       midpoint as an rppd array given per side, emitters out for split tails on buses 2 um apart,
       every piece checked against the caller's currents and the emitter path against 3 ohm a side
   * - ``switching_quad``
     - quad, quad_reversed
     - two switch pairs (Nx = 4) with crossed collectors, so the p pair's out device reaches the n
       output; dummies at the west end with their straps out at the top, out devices at the east end
       with their buses out of the east side; the base net of every device is the caller's, and
       quad_reversed swaps one pair's; collector and emitter paths sized for the caller's current,
       9.8 mA in both cells
   * - ``cascode_pair``
     - cascode
     - two npn13G2 (Nx = 4) on one base strap, collector and emitter paths sized for the caller's
       current, 9.8 mA in the cell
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
   * - ``tail_array``
     - tail_array
     - two split tails of npn13G2 (Nx = 1) interleaved ABBA in one row, each device over its own rppd
       emitter unit to the vee bus, all bases on one bus, collector buses 2 um apart, and every piece
       sized or checked against the caller's tail current
   * - ``bias_group``
     - bias_group
     - the core's whole bias in one ring: Rref over the diode-connected reference device and its tail
       unit, drawn as in ring_bias, and the cascode divider beside it; heads, straps, the VCC bar and
       the ring are checked or sized against the reference and divider currents given by the caller

Current paths of switches and cascodes
--------------------------------------

The switching quad and the cascode pair take the largest continuous current of one collector or
emitter from the parameter file (``current_ma``). Both cells are drawn for 9.8 mA, the current of
the selected switch and its cascode with the input held at 600 mV and the clock static at the fast
corner. Every piece of a device's collector and emitter path must carry all of it, the quad's buses
too, because one device of a pair can take its whole tail.

Each collector leaves Metal1 on its own bar. Rows of Via1 cuts span the bar, the first on the bar
itself and the others on a Metal1 pad drawn over it, and a Metal2 strap as wide as the bar carries
the current on. The Metal1 between the bar and the upper rows carries their share across the bar's
width, so it is checked as a piece of its own. Where the strap's Metal2 would come closer to the
device's emitter Metal2 than Mn.e (Mn.f past 10 um), the rows move up. This happens at Nx = 1 and
from Nx = 6, and a first row that leaves the bar puts the whole current on the pad.

The quad's out devices step from their collector straps over Via2 and Via3 to Metal4 buses, and its
emitters go up from the E pin over Via2 to Metal3 straps and over Via3 to Metal4 buses. The dummies'
collector straps stay on Metal2 up to the cell's top edge. The cascode's emitter runs on Metal2 from
its E pin to its pad. A bus is widened for the current from its least width of 3 um, in steps of
0.1 um.

The guard runs when a parameter file is read. It checks each emitter against ICMAX and every piece
against its limit, in the order of the table below, and the build stops with the name of the first
piece that cannot carry the current. The table gives the pieces of an Nx = 4 device at 9.8 mA.

.. list-table:: Current path of one npn13G2 (Nx = 4) at 9.8 mA
   :header-rows: 1

   * - piece
     - layer
     - size
     - carries at most (mA)
   * - emitters, ICMAX 3.5 mA each
     -
     - 4 emitters
     - 14.0
   * - emitter stack in the PCell
     - Via1
     - 32 cuts
     - 12.8
   * - collector landing
     - Via1
     - 36 cuts, 2 rows of 18
     - 14.4
   * - landing above its first row (4.9 mA)
     - Metal1
     - 7.4 um
     - 7.4
   * - collector strap
     - Metal2
     - 7.4 um
     - 14.8
   * - out bus vias (quad)
     - Via2, Via3
     - 54 cuts each, 3 rows of 18
     - 21.6
   * - out bus (quad)
     - Metal4
     - 4.9 um
     - 9.8
   * - emitter pad via (quad)
     - Via2
     - 51 cuts, 3 rows of 17
     - 20.4
   * - emitter strap (quad)
     - Metal3
     - 7.04 um
     - 14.08
   * - emitter bus via (quad)
     - Via3
     - 51 cuts, 3 rows of 17
     - 20.4
   * - emitter bus (quad)
     - Metal4
     - 4.9 um
     - 9.8
   * - emitter strap (cascode)
     - Metal2
     - 7.04 um
     - 14.08

Notes on the current paths:

- The npn13G2 PCell puts eight Via1 cuts on each emitter, good for 3.2 mA at 0.4 mA a cut, so the
  PCell's own vias and not ICMAX limit a device. At 9.8 mA each emitter carries 2.45 mA.
- No array drawn here has more than three rows, so its cuts keep the 0.22 um space of V1.b and
  Vn.b. The 0.29 um of V1.b1 and Vn.b1 applies to arrays of more than three rows and more than three
  columns.
- The base straps carry the collector current over beta and are not checked.
- The limits are those of the SG13G2 Process Specification, section 2.15 for wires and cuts and
  section 3.1 for ICMAX.

Switching quad
--------------

The quad's row is p dummy, n dummy, p out, n out, so the dummy branch and the output branch of the
core each take one end. The dummies' collector straps run straight up to pins on the cell's top edge,
where the core's dummy cascodes stand over them. The out devices' straps step up to two Metal4 buses
that leave by the east side, x_p under x_n, with a 1 um vee shield between them that is tied to the
ring at the east end. Every collector strap runs to the top of the upper bus, so each out strap
crosses the other net's bus once.

The pairs interleave, so each emitter bus spans three device pitches: e_p from the first to the third
device over e_n from the second to the fourth, with a vee shield between them across the whole row,
tied to the ring at both ends. Every emitter strap runs down to the lower bus, and each pair of
nets keeps equal lengths and via counts on every layer. The e_p pin sits at the foot of the first
device's strap and the e_n pin at the foot of the fourth's, which is where the core's transconductor
collectors join.

We extracted the quad on its own with ``signoff extract signoff/primitives.toml quad`` at commit
bfb0a76 and summed each net's capacitors over its pieces. The first drawing's figures are those of
the design review record (DR18).

.. list-table:: Wiring capacitance of the quad alone (fF)
   :header-rows: 1

   * - between
     - first drawing
     - this drawing
   * - d_p and x_p
     - 11.5
     - 0.0
   * - d_n and x_n
     - 11.2
     - 0.0
   * - d_p and x_n
     -
     - 0.2
   * - x_p and x_n
     - 11.3
     - 2.4
   * - g_p and g_n
     - 18.0
     - 6.5
   * - x_p, whole net
     -
     - 11.8
   * - g_p, whole net
     -
     - 26.0

What is left between g_p and g_n lies where each pair's emitter strap passes the other pair's bus
(the second and third devices). The shields move about 11 fF of each g net onto vee, and the
emitter straps pass under both clock buses, 2.4 fF to each.

Degenerated pair at the core's currents
---------------------------------------

The core's transconductor is ``degpair_core``: four Nx = 1 instances a side and RE of three rppd
units of 3.6 um by 2.85 um in parallel a side (75 ohm). Its design currents are those of the held
600 mV input with the clock static at the fast corner, 2.45 mA in each instance (``current_ma``) and
3.85 mA in RE (``re_ma``). Both keys default to these values, so ``degpair_eq`` and ``degpair_uneq``
are built to the same currents.

The cell is 57.8 um by 43.2 um. Each collector rises on a 3.6 um Metal1 strap to a Metal2 bus above
the row. Each base leaves its bar sideways and falls on Metal1 beside the emitter strap, then steps
up to a Metal3 bus below the row. The b_n bus lies next to the row and the b_p bus under it, so the
base bus beside the emitter buses is e_p's own side. Each emitter falls from the device's own Metal2
pad on a 1.24 um Metal2 strap, sized for one instance, to its own Metal3 bus. The e_p bus lies 2 um
under the base buses and the e_n bus 2 um under the e_p bus. The RE units sit below the emitter
buses, each in the gap between two devices of its own half of the row, and RE_n mirrors RE_p about
the row's centre. Series units of one side are stacked below each other and joined on Metal1. Every
start head and end head carries two full rows of Via1 under Metal2. A 1.66 um Metal2 riser climbs
from each start head to its own emitter bus, and one Metal2 bar under both arrays joins all end
heads as the midpoint. Every via array has at most three rows, so the wider cut spacing of rules
V1.b1 and Vn.b1, which applies to arrays of more than three rows and more than three columns, never
applies.

.. list-table:: Current guard of degpair_core
   :header-rows: 1

   * - piece
     - size
     - carries
     - current
   * - each instance's emitter
     - npn13G2, Nx = 1
     - ICMAX 3.5 mA
     - 2.45 mA
   * - collector strap
     - Metal1, 3.6 um
     - 3.6 mA
     - 2.45 mA
   * - collector strap at its bus
     - 27 Via1 cuts
     - 10.8 mA
     - 2.45 mA
   * - collector bus
     - Metal2, 4.9 um
     - 9.8 mA
     - 9.8 mA (four instances)
   * - emitter strap
     - Metal2, 1.24 um
     - 2.48 mA
     - 2.45 mA
   * - emitter strap at its bus
     - 9 Via2 cuts
     - 3.6 mA
     - 2.45 mA
   * - emitter bus
     - Metal3, 2.46 um
     - 4.92 mA
     - 4.9 mA (two instances, or RE and what the tail leaves two)
   * - RE unit
     - rppd 3.6 um, heads of 10 contacts
     - 3.0 mA (contacts)
     - 1.28 mA
   * - riser
     - Metal2, 1.66 um, 12 Via2 cuts at its bus
     - 3.32 mA, 4.8 mA
     - 1.28 mA
   * - start or end head
     - 16 Via1 cuts
     - 6.4 mA
     - 1.28 mA
   * - midpoint bar
     - Metal2, 5.0 um
     - 10 mA
     - 3.85 mA

The straps, buses, risers and the midpoint bar are sized from the currents, so they grow where the
caller asks for more. Each emitter bus has its pin 3 um from the axis, e_p to the west, and the
caller takes the tail current there, so each half of a bus carries its half of the row: the side
that is on puts 2.45 mA into it from each of its two instances, and the side that is off puts in RE's
3.85 mA and what the tail leaves its two instances (``bus_current()``).

The RE unit is checked by the load array's own sizing (body, head contacts, head Metal1 and one Via1
row). The first limits that a larger current meets are ICMAX at 3.5 mA for ``current_ma`` and the
head contacts at 9.0 mA for ``re_ma``. The base pieces carry the base current, under 1 % of
``current_ma`` at the devices' beta, and are not checked. A build that any piece cannot carry is
refused with the piece, its size and its limit in the message.

Emitter nets
~~~~~~~~~~~~

Capacitance between e_p and e_n lies across RE and puts a zero in the transconductor's response.
Capacitance from either net to a rail lies across RE too, at half the weight, because the RE
midpoint is a differential ground. So the two emitter buses are kept apart with nothing between
them, and each net's metal is kept as short and narrow as its current allows.

- Each strap ends at its own bus, and so does each riser. The n straps cross the e_p bus and the p
  risers cross the e_n bus, and these seven crossings are the only places where the two nets meet.
- The riser is as wide as the strap times the instances of a side over the parallel units
  (1.24 um x 4 / 3, or 1.66 um on the 20 nm step). The n straps then run past the p straps by as
  much as the p risers run past the n risers, at one resistance per um on both sides.
- The four n straps still outrun the three p risers by one bus pitch (4.46 um). A piece of Metal2
  of that length under the e_p bus makes it up, so both nets have one length on Metal2
  (``metal2_shortfall()``). The piece touches one p strap and keeps the wide-line space of Metal2
  (Mn.e, 0.24 um) from every other wire (``balance_pieces()`` in ``gaunt/primitives/common.py``), so
  it carries no current. It runs a bus high beside straps wider than 0.39 um, so the least space of
  Mn.b would not do.

The figures of both cells and of the core are given under Tail array, below.

Emitter path
~~~~~~~~~~~~

Magic ties every npn13G2 emitter of a net to the port node and gives no resistance between them, so
signoff cannot see the wiring from the Gm emitters to RE. We hold it to at most 3 ohm a side, equal
on both sides, with at least 12 cuts on every via level, by a hand sum that ``plan()`` in
``gaunt/primitives/degenerated_pair.py`` runs (``path_resistance()`` gives it). The sum reads the
same sizes that the layout is drawn from, and every build refuses a pair that fails it. The gain
falls by 0.08 dB an ohm, so 2.37 ohm costs at most 0.19 dB.

Each metal piece is its squares times the sheet resistance, divided by the number of like pieces in
parallel, and each via level is 9 ohm a cut over its cuts in parallel. Every strap counts down to
the outer bus and every riser up to the inner one, with the whole current of its side. The emitter
bus and the midpoint bar count from the outermost unit to the centre. Each side has a strap within
one pitch of the centre and one beyond its outermost unit, so no riser draws its current along more
of the bus than that. This overstates the path, but it reads the same on both sides, although the
ABBA row puts the two sides' devices in different places. The devices' own metal and vias and the
resistor heads' contacts are left out, because the npn13G2 and rppd models hold them.

.. list-table:: Hand sum of the emitter path of degpair_core, one side
   :header-rows: 1

   * - piece
     - geometry
     - ohm
   * - emitter straps
     - Metal2, 15.42 um by 1.24 um (12.44 squares), 4 in parallel
     - 0.274
   * - straps to the emitter bus
     - Via2, 4 x 9 = 36 cuts
     - 0.250
   * - emitter bus
     - Metal3, 20.10 um by 2.46 um (8.17 squares)
     - 0.719
   * - emitter bus to the risers
     - Via2, 3 x 12 = 36 cuts
     - 0.250
   * - risers
     - Metal2, 8.40 um by 1.66 um (5.06 squares), 3 in parallel
     - 0.148
   * - start heads
     - Via1, 3 x 16 = 48 cuts
     - 0.188
   * - end heads
     - Via1, 3 x 16 = 48 cuts
     - 0.188
   * - midpoint bar
     - Metal2, 20.10 um by 5.00 um (4.02 squares)
     - 0.354
   * - sum
     -
     - 2.37

The same sum gives 2.14 ohm a side for ``degpair_eq`` and 2.14 and 2.18 ohm for ``degpair_uneq``,
whose n side drops one series row further to the midpoint bar.

``make check-layout`` measures the same path on each pair's GDS, from the emitter pins tied
together to the midpoint, with the current where the wiring puts it (AMUX core note, Current
density and path resistance). It reads 1.494 and 1.484 ohm for ``degpair_core``, 1.952 and
1.952 ohm for ``degpair_eq`` and 1.951 and 1.989 ohm for ``degpair_uneq``, p side first, at commit
188c234. The sides differ because the ABBA row puts the p and n devices and buses in different
places. The narrower straps, risers and buses of the redrawn pair raise ``degpair_core``'s figure
from the 1.109 and 1.130 ohm of the pair drawn before (commit ea557f9).

The sheet resistances (Metal1 0.110 ohm, Metal2 to Metal5 0.088 ohm, TopMetal1 0.018 ohm and TopMetal2
0.011 ohm a square) and the cut resistances (Via1 to Via4 9 ohm, TopVia1 2.2 ohm, TopVia2 1.1 ohm)
are those of the typical variant of the extraction section of the kit's Magic technology file. The
kit's interconnect technology file for the typical corner gives the same values, and the kit's
KLayout LVS deck the same sheet resistances for its metal resistors. ``gaunt/tech/resistance.py``
holds them, and a test compares them with the first two files.

We compared the sum with Magic's resistance extraction once. ``signoff extract`` was run on
``degpair_core`` with ``parasitics = "rc"`` from a configuration kept outside the repository, at
commit f83c746. The midpoint net touches no npn13G2, so Magic extracts it in full:

- 13.4 um of the 5 um midpoint bar between the innermost units of the two sides reads 0.2363 ohm,
  and 6.7 um between two units of one side 0.1184 ohm. Squares times 0.088 ohm give 0.2358 and
  0.1179 ohm.
- Each end head reads 2.069 ohm from the resistor to the bar. Of this, 0.5625 ohm is its 16 Via1
  cuts at 9 ohm, as in the sum, 1.5 ohm is the head's ten poly contacts at 15 ohm, which the sum
  leaves to the rppd card's head term, and 7 mohm is the head's metal.

On ``e_p`` and ``e_n`` Magic puts every npn13G2 emitter on the port node, which in that drawing lay
at the pin at the left end of the buses. From there it read 0.98 ohm to the three RE_p heads and
1.31 ohm to the three RE_n heads, of which about 0.5 ohm is the heads' poly contacts. The two differ
because RE_n lies farther from the pin. Neither figure holds the emitter straps or the bus between
the devices and the risers, which is what the hand sum stands in for. We have not repeated this
comparison on the redrawn pair.

- The bias group is 17.4 um by 44.3 um. Its design currents are those of the core's fast corner
  (0.745 mA in the reference and 1.19 mA in the divider, from an operating point of
  ``cells/amux_core.spice``), rounded up to 0.75 mA and 1.2 mA. Both return through the ring to the
  vee pin, so its ring is 1.95 um wide.
- The bias group's testbench reads the reference current from a second copy of the cell whose vcas is
  held at VCC by a source of its own. That copy's Rcas1 has no voltage across it, so its supply carries
  the reference current alone, and the divider current is the first copy's supply less that.

Parasitic budget
----------------

The core's budget of wiring capacitance (core notes, Parasitic budget) is shared out among the cells
that make up each budgeted net, because most of today's capacitance lies inside the primitives. Each
primitive used in the core carries its share in the ``budget`` entry of its parameter file, and
``make parasitics`` holds it with the same figure on the primitive's own extraction (``signoff extract
signoff/primitives.toml CELL``, which extracts capacitance only, so no net is split into pieces).

In the core each x net meets the collector buses of both quads and one cascode emitter, each g net
one quad's emitter bus and one transconductor's collector bus, each output one cascode collector and
one load array, and each Gm emitter net one tail array and one degenerated pair. A share counts once
for each cell on the net, and what is left of the core's limit is for the core's own wiring between
the cells. A neighbour in the core can add coupling at a cell's edge, and that falls to the wiring's
part as well.

.. list-table:: Shares of the core's budget, fF
   :header-rows: 1

   * - core line
     - limit
     - shares
     - left for the core's wiring
   * - x (each net)
     - 70
     - quad x 20, twice; cascode emitter_side 6
     - 24
   * - x_pair
     - 10
     - quad x_pair 3, twice; cascode emitter_pair 0.5
     - 3.5
   * - g (each net)
     - 40
     - quad g 15; degpair_core collector 15
     - 10
   * - g_pair
     - 10
     - quad g_pair 4; degpair_core collector_pair 4
     - 2
   * - out (each net)
     - 10
     - cascode collector_side 2; load_rppd output 5
     - 3
   * - dummy_to_signal (each pair)
     - 3
     - quad dummy_to_x 1, twice, on a d to x pair
     - 1 on a d to x pair, 3 on the others
   * - emitter (each side)
     - 10
     - tail_array emitter 4; degpair_core emitter 4
     - 2

The shares follow from where the capacitance lies today and from what each redraw can remove:

- The quad holds 17.4 fF of x to d and 11.3 fF of x_p to x_n in its 37.4 fF on each x net, because its
  buses run in the order d_p, x_p, x_n, d_n. With the d and x straps leaving on opposite sides, most of
  that goes, and 20 fF a net leaves the core 24 fF for the x tracks of a short central column. The
  d to x share of 1 fF a pair is small because the isolation target needs the core's d to x coupling
  well under its 3 fF.
- The quad's emitter buses and the transconductor's collector buses each carry about 33 fF of g, half
  of it between g_p and g_n. The two buses of a pair must be kept apart in both cells, at 15 fF a net
  and 4 fF a pair each.
- The cascode meets its x shares today. Its collector has 3.3 fF against 2 fF, of which 1.5 fF is to
  its own emitter and 1.7 fF to the substrate.
- The load array's output end has 7.3 fF against 5 fF, 5.7 fF of it to the substrate.
- The tail array and the degenerated pair give 66 fF and 77 fF of the emitter figure, most of it
  e_p to e_n counted twice. Each gets 4 fF, and the 2 fF left covers the short join from the
  transconductor down to the tails under it.

.. Generated by gaunt.parasitics from build/extracted/cascode.spice, build/extracted/degpair_core.spice, build/extracted/load_rppd.spice, build/extracted/quad.spice, build/extracted/tail_array.spice, written by signoff extract signoff/primitives.toml cascode degpair_core load_rppd quad tail_array, commit cc1fc64; do not edit.

.. list-table:: Wiring capacitance against the budget, signoff extract signoff/primitives.toml cascode degpair_core load_rppd quad tail_array, commit cc1fc64
   :header-rows: 1

   * - line
     - figure
     - worst
     - fF
     - at most (fF)
     - within
   * - cascode.emitter_side
     - capacitance of each net
     - e_p
     - 4.41
     - 6
     - yes
   * - cascode.emitter_pair
     - coupling of each pair
     - e_p to e_n
     - 0.06
     - 0.5
     - yes
   * - cascode.collector_side
     - capacitance of each net
     - c_p
     - 3.32
     - 2
     - no
   * - degpair_core.collector
     - capacitance of each net
     - c_n
     - 33.16
     - 15
     - no
   * - degpair_core.collector_pair
     - coupling of each pair
     - c_p to c_n
     - 16.68
     - 4
     - no
   * - degpair_core.emitter
     - each net to everything, its partner counted twice
     - e_p with e_n twice
     - 25.68
     - 4
     - no
   * - load_rppd.output
     - capacitance of each net
     - a
     - 7.27
     - 5
     - no
   * - quad.x
     - capacitance of each net
     - x_n
     - 12.16
     - 20
     - yes
   * - quad.x_pair
     - coupling of each pair
     - x_p to x_n
     - 2.40
     - 3
     - yes
   * - quad.dummy_to_x
     - coupling of each net of the first group to each of the second
     - d_p to x_n
     - 0.16
     - 1
     - yes
   * - quad.g
     - capacitance of each net
     - g_n
     - 26.35
     - 15
     - no
   * - quad.g_pair
     - coupling of each pair
     - g_p to g_n
     - 6.49
     - 4
     - no
   * - tail_array.emitter
     - each net to everything, its partner counted twice
     - e1n with e1p twice
     - 20.73
     - 4
     - no

.. End of the table generated by gaunt.parasitics.

Tail array
----------

``tail_array`` holds the two split tails of one transconductor: 8 npn13G2 (Nx = 1) a tail in one ABBA
row, each over its own rppd unit of 2 um by 6 um to the vee bus. At the core's 5.94 mA a tail the
cell is 111.4 um by 34.75 um. In the core its collectors are the Gm emitter nets. They are
current-source outputs, so resistance in series with them does not reach the signal, and their
wiring is drawn as narrow as the current rules allow and on the highest metals that the core leaves
free, where it has the least capacitance to the substrate.

- Each collector rises on a Metal1 strap as narrow as its share allows (0.76 um for 0.74 mA) and
  never wider than the device's 1.85 um collector pin, which is the strap's limit in the current
  guard. The strap ends 0.6 um over the row in a stack of two rows of Via1 and Via2.
- From the stack a Metal3 riser as narrow as the share allows (0.4 um, one column of three Via3 and
  three Via4 cuts) runs to the device's own bus.
- The buses are Metal5. The c_p bus lies 0.6 um over the stacks and the c_n bus 4 um above it. The
  n risers cross the c_p bus, and pieces of Metal3 under the c_p bus, 44 um in all, make up their
  extra run. Each piece keeps 1 um from every n riser. Both nets then have one length on every
  layer, and nothing of c_p lies under the c_n bus.
- Each bus has its pin 3 um from the row's centre, c_p to the west, under the pair's emitter pins,
  and carries the devices of its net on the wider side of its pin, four of them, 2.97 mA on 1.5 um
  of Metal5. Under each pin a Metal4 tap, 2.5 um long and 3 um tall, holds 18 Via4 cuts for the
  whole tail, and the core's Metal4 column lands on it. The tap starts 0.5 um from the pin's centre
  towards the row's centre, because the stack of the p device next to the c_p pin lies under the
  pin, and cuts of the core's own would fall on it.

The row keeps its ABBA pattern. Only the straps and buses above the row changed, so both tails keep
their common centroid at the row's centre.

Each Gm emitter net is budgeted at 10 fF a side, counted as its capacitance to every other net with
e_p to e_n taken twice. The table gives that figure for both cells alone and for the core, read from
the flat netlists of ``signoff extract signoff/primitives.toml CELL`` and ``signoff extract
signoff/amux_core.toml amux_core``. Each capacitor with one end on the net or on one of its pieces
counts, and one between two pieces of the net does not, as in ``gaunt.balance``. The drawing before
is that of commit 111d2de and the drawing after that of commit 188c234.

.. list-table:: Capacitance of the Gm emitter nets (fF)
   :header-rows: 1

   * - net
     - total, before
     - to the other emitter net, before
     - budget figure, before
     - total, after
     - to the other emitter net, after
     - budget figure, after
   * - degpair_core e_p
     - 48.6
     - 28.0
     - 76.6
     - 20.2
     - 5.5
     - 25.7
   * - degpair_core e_n
     - 45.9
     - 28.0
     - 73.9
     - 19.7
     - 5.5
     - 25.3
   * - tail_array c_p (e1p)
     - 42.7
     - 22.1
     - 64.8
     - 21.9
     - 4.7
     - 26.6
   * - tail_array c_n (e1n)
     - 44.2
     - 22.1
     - 66.2
     - 20.3
     - 4.7
     - 25.0
   * - amux_core e1p and e2p
     - 99.0
     - 56.1
     - 155.1
     - 45.4
     - 11.9
     - 57.3
   * - amux_core e1n and e2n
     - 97.6
     - 56.1
     - 153.7
     - 43.4
     - 11.9
     - 55.4

The budget is not met. Of e1p's 45.4 fF in the core, 25.5 fF is to vee, and most of that is the
fringe of the tail array's 104 um collector bus and the pair's 48 um emitter bus to the substrate.
In the kit's Magic extraction rules a Metal2 or Metal3 wire has about 0.07 fF/um of fringe to the
substrate whatever its width, so the fringe of the two buses alone is about 10 fF a side. A row of 16
tail devices tied by one bus, under a row of 8 Gm instances tied by another, cannot reach 10 fF. By
the same rules, the coupling between the two nets is mostly the seven crossings of the pair (about
0.5 fF each), the eight crossings of the tail array (about 0.25 fF each) and the side walls of the
buses 2 um apart.

The tail array was then redrawn with its collectors on Metal3 and Metal5, as described above, and
the pair left as it was. The table gives the same figures from ``signoff extract
signoff/primitives.toml tail_array degpair_core`` and ``signoff extract signoff/amux_core.toml
amux_core`` at commit ec20edd, against those of commit d148777.

.. list-table:: Capacitance of the Gm emitter nets with the tail's collectors on Metal5 (fF)
   :header-rows: 1

   * - net
     - to vee, d148777
     - to the other emitter net, d148777
     - budget figure, d148777
     - to vee, ec20edd
     - to the other emitter net, ec20edd
     - budget figure, ec20edd
   * - tail_array c_p (e1p)
     - 15.7
     - 4.7
     - 26.6
     - 13.6
     - 2.7
     - 20.6
   * - tail_array c_n (e1n)
     - 13.8
     - 4.7
     - 25.0
     - 13.9
     - 2.7
     - 20.7
   * - amux_core e1p and e2p
     - 25.5
     - 11.9
     - 57.3
     - 24.1
     - 10.2
     - 52.4
   * - amux_core e1n and e2n
     - 24.3
     - 11.9
     - 55.4
     - 23.6
     - 10.2
     - 51.4

The tail array's figure falls by 22 % and the core's by 9 %, far short of the 35 % that the
peaking row needs. The fringe of a wire to the substrate falls only from 35 aF/um an edge on Metal2
to 28 aF/um on Metal5 in the kit's Magic rules, and the area term, the only one that a narrower
wire saves, was already the smaller part. A 100 um bus keeps about 6 fF to the substrate on any
layer. Most of the gain is in the coupling: the bus pitch went from 2 um to 4 um, which the thin
Metal3 risers make cheap, and the balance pieces moved 1 um away from the other net's risers. The
pair's 25.7 fF is now the larger share.

Results
-------

Each cell is DRC-clean on the kit's deck and LVS-clean, and its testbench is judged on Magic's
extracted netlist. The table gives the figures of ``signoff run signoff/primitives.toml`` at commit
3e5a171, against windows set from hand values in ``signoff/primitives.limits.toml``. The same run at
commit 188c234, with the redrawn tail array and pairs, and at commit ec20edd, with the tail's
collectors on Metal5, gave the same figures to the digits shown. The rows of the bias group and
the tail array are those of the run at commit c409512, with the 6 um tail unit and the 18.89 um
reference resistor.
The testbenches of the quads and the cascode keep 5 mA tails and emitters, and the extracted
netlists carry no wire resistance, so their figures did not move when the cells were drawn for 9.8
mA.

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
     - 10.98
     - 13.10
   * - degpair_core
     - differential transconductance (mS), hand 12.5, 11.2 and 13.9
     - 11.45
     - 10.07
     - 12.99
   * - quad
     - share of both tails at the outputs (%), hand 100 alpha
     - 99.81
     - 99.24
     - 99.95
   * - quad_reversed
     - share of both tails at the outputs (%), hand 50 alpha
     - 49.91
     - 49.74
     - 49.97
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
     - reference current (mA), hand 0.636, 0.550 and 0.742
     - 0.636
     - 0.545
     - 0.745
   * - bias_group
     - vbt (V), hand -3.151, -3.047 and -3.286
     - -3.130
     - -3.005
     - -3.279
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
   * - tail_array
     - current of each tail (mA), hand 5.91 to 5.94
     - 5.93
     - 5.92
     - 5.94
   * - tail_array
     - each tail's share of a step of Iref, hand 8 alpha
     - 7.93
     - 7.90
     - 7.95
   * - tail_array
     - p tail against n tail (%), hand 0
     - 0.00
     - 0.00
     - 0.00

The figure of degpair_core at the slow corner lies 0.7 % inside its window, which was set 20 % about
the typical hand figure. Each pair reads 7 % to 10 % under its hand figure, for the reason given in
the notes below.

Pictures
--------

Each picture is made from the cell's GDS by ``make pictures`` (``gaunt/picture.py``), in the kit's
layer colours, with the TEXT layer hidden.

.. figure:: img/degpair_core.png
   :width: 100%

   degpair_core

.. figure:: img/degpair_eq.png
   :width: 100%

   degpair_eq

.. figure:: img/degpair_uneq.png
   :width: 100%

   degpair_uneq

.. figure:: img/quad.png
   :width: 100%

   quad

.. figure:: img/quad_reversed.png
   :width: 100%

   quad_reversed

.. figure:: img/cascode.png
   :width: 100%

   cascode

.. figure:: img/tail_array.png
   :width: 100%

   tail_array

.. figure:: img/bias_group.png
   :width: 100%

   bias_group

.. figure:: img/ring_bias.png
   :width: 100%

   ring_bias

.. figure:: img/load_rppd.png
   :width: 100%

   load_rppd

.. figure:: img/load_rsil.png
   :width: 100%

   load_rsil

.. figure:: img/route_crossed.png
   :width: 100%

   route_crossed

Notes
-----

- signoff's LVS refuses a cell with wires only, so ``route_crossed`` carries an rppd unit from each
  net to the ring at each end.
- Via arrays are held to three rows, because arrays of more than three rows and more than three
  columns fall under the wider cut spacing of rules V1.b1 and Vn.b1.
- The current limits of the load arrays (Metal1 1 mA/um, Metal2 2 mA/um, Via1 0.4 mA a cut, contacts
  0.3 mA each, rppd 1.2 mA/um) are those of the SG13G2 Process Specification, sections 2.8 and 2.15,
  which states them for 105 C.
- The transconductance of a degenerated pair is 7 % to 10 % under its hand value, because the hand
  value leaves out the devices' own emitter and base resistance.
- The tail array's vee bus is sized for both tails and tied to the ring at its ends, and the caller
  connects vee to that bus, because the ring's 1 um of Metal1 carries only a tap's current. The
  testbench drives the bases from a diode-connected npn13G2 over one unit through a unity buffer, so
  each tail carries N alpha Iref and the corners' spread of rppd and VBE cancels.
