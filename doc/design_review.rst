Design review findings
======================

The design review of the Gaunt plan found twelve faults in an earlier version of the plan, DR1 to
DR12. A second review raised two cases against the plan, a review of the core's layout plan found
DR13 to DR15, a random draw of faults into the core's schematic found three that no row caught, and
a review of the plan for a flat, fast core found DR16 to DR19.
This note gives, for every finding, the case that failed, its severity, the fix and the test or
signoff run that holds it.

Steps 1 to 5 of the order of work are built: the library's primitives at the core's own sizes and
currents, each signed off in ``signoff/primitives.toml``, and the core laid out whole from them,
DRC- and LVS-clean, with every binding row met on Magic's extracted netlist at three corners and all
ten of its faults caught in ``signoff/amux_core.toml``. ``make check-layout`` runs the ring, route,
current-density and path-resistance checks on every cell. Step 6 is built in part: the quad, the
core's floorplan, the tail array and the degenerated pair are redrawn, ``make parasitics`` holds the
budget and ``make kpex`` compares it with klayout-pex, but the own binding row ``peaking`` and several
budget lines still miss. The primitives' run ends in SIGNOFF PASS and the core's in SIGNOFF OPEN, with
only the peaking rows failing.
Coverage that belongs to a later step names that step and its key in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 30 35

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - DR1
     - The ``re_halved`` fault changed RE in ``design.yaml``, but ``make views`` did not extract
       again. The fault copy simulated the clean RC netlist at -6.9 dB, inside the gain window, so
       the fault was missed (``clock_polarity`` likewise). On a clean clone no target made the
       netlist at all.
     - high
     - ``make views`` runs klayout-pex once the project signs off on it, and deletes the old
       netlist first. ``make test`` runs ``make views``. RC becomes the signed netlist in a step of
       its own, and the faults are run again on it.
     - Partly covered: ``make views`` draws the core's layout and its schematic from the design
       file, and signoff extracts every fault copy afresh, so the spec faults ``re_halved``,
       ``clock_polarity`` and ``gm2_polarity`` and the own faults are caught on Magic's extracted
       netlist in the core run named in ``doc/results.rst``. ``make views`` also writes klayout-pex's netlist of the
       core afresh in every fault copy and deletes the old one first
       (``test_failed_extraction_leaves_no_netlist``). Signoff judges the faults on Magic's netlist
       only, because klayout-pex gives no resistance for a cell with an npn13G2.
   * - DR2
     - The VCE testbench probed nodes by their schematic names, which a klayout-pex netlist does
       not have. Every run was void and the row failed at every corner on a correct core.
     - high
     - ``clocked`` is a command testbench. It reads ``$SIGNOFF_NETLIST``, takes every npn13G2 with
       its own collector and emitter nodes, and fails when the count differs from the schematic's.
     - Covered on Magic's extracted netlist: ``clocked`` runs at three corners in the core run named in ``doc/results.rst``. The netlist that signoff simulates
       merges parallel devices into one of several emitters, so the count is of emitters
       (``test_parallel_devices_merged_into_one_count_by_their_emitters``), and
       ``test_netlist_one_device_short_exits_nonzero`` and
       ``test_committed_schematic_one_device_short_fails`` (``tests/test_measure_clocked.py``) fail
       a netlist one device short. On klayout-pex's netlists the reader counts every npn13G2 with its own collector and emitter
       (``test_device_count_of_the_core``, ``test_device_count_one_device_short_fails`` in
       ``tests/test_kpex.py`` and ``tests/test_kpex_core.py``). The testbench itself cannot run on
       them, because their ports come in another order and ngspice reads their ``$N`` node names as
       variables, and it need not, because Magic's netlist is the signed one.
   * - DR3
     - A rule of one pair per ring rejects the switching quad (two pairs) and the lone
       diode-connected reference device, so ``make check-layout`` fails a correct layout.
     - medium
     - Ring groups (pair, quad, bias group) are listed in ``design.yaml``. Every npn13G2 lies in
       exactly one closed ring, and both devices of each listed pair share one.
     - Covered: ``make check-layout`` runs the ring check of ``gaunt.checks`` on every cell with a
       ``checks`` section. In ``tests/test_checks_rings.py`` a quad ring and a one-device bias ring
       pass (``test_quad_ring_and_one_device_bias_ring_pass``), a pair split over two rings fails,
       and a ring with one side left out prints ``ring open``, also on the real degenerated pair.
       ``make check-layout`` runs it on the core's layout with the nine ring groups of its design
       file, and they pass. The ``ring_gap`` fault opens one ring of the core, and ``make
       check-layout`` prints ``ring open`` for it in the core run named in ``doc/results.rst``.
   * - DR4
     - A ``.ci/run`` of 75 minutes met the plan's budget of 120 minutes and broke the required 60.
       Installs, two venvs and six fault copies were left out of the plan's 45-minute target.
     - high
     - The whole ``.ci/run`` must end within 60 minutes, installs included, and we aim at 40
       minutes on 2 cores. ``make views`` rebuilds only what is out of date.
     - Covered: the stage times of ``.ci/run`` on a clean clone held to two cores, with the core
       laid out, extracted and its faults run, are in the timing table of the project README.
   * - DR5
     - With Gm2's switch collectors crossed, input 2 arrives at 180 degrees with the same
       magnitude. LVS passes and every binding row is a magnitude, so the core passes while its
       output flips sign every half period. A Verilog-A model of opposite sign also matched.
     - high
     - The ``dc`` testbench prints the signed gain of each path, and the binding row ``polarity``
       holds it above 0. The planted fault ``gm2_polarity`` must fail that row. The model
       comparison uses the signed gain.
     - Partly covered: the ``dc`` testbench prints ``gain_dc`` for each path, met on the schematic
       at three corners (0.48 to 0.53), and ``test_gm2_collectors_crossed_make_input_2_negative``
       (``tests/test_bench_dc.py``) renders the core with Gm2's switch collectors crossed and gets a
       negative gain for input 2. The planted fault ``gm2_polarity`` is caught on the
       schematic in ``signoff run signoff/amux_core.toml``. The own row ``polarity_live`` also
       fails a dead path, which the ``polarity`` row passes when leakage gives it a positive sign,
       and the planted fault ``gm2_tails_cut`` must fail it. Not covered yet: the test with an
       inverted model, step 8 (``gaunt:compare:verilog_a``).
   * - DR6
     - The core compresses by about 0.03 dB at full scale, so a tolerance of 0.3 dB passed both a
       linear model and one with twice the compression.
     - medium
     - Agreement within 30 % or 0.01 dB, whichever is larger.
     - Covered: the ``large`` post script compares the transient compression with the one from the
       swept DC transfer curve and fails outside 30 % or 0.01 dB. ``test_linear_or_doubled_curve_fails``
       (``tests/test_measure_large.py``) fails a linear and a doubled curve for each input.
   * - DR7
     - The typical -6.9 dB became about -7.3 dB at the slow corner and about -7.5 dB with 2 ohm of
       emitter wiring, below the -7 dB limit. With RL in rsil and RE in rppd the gain moved by
       +2.6 dB and -2.5 dB over the corners.
     - high
     - The gain is centred at -6.0 dB at the typical corner, RL and RE are built from one rppd
       unit, 0.3 dB is kept for wiring, and the schematic shows 0.4 dB of margin at the slow and
       fast corners.
     - Covered after extraction: the ``ac`` testbench on Magic's netlist gives -6.15 dB at the
       typical corner, -6.61 dB at the slow corner and -5.86 dB at the fast one, against -6.04,
       -6.53 and -5.73 dB on the schematic (the core run named in ``doc/results.rst``). RL and RE
       are one rppd unit. Magic gives the Gm emitter wiring no resistance, so its 1.5 ohm a side
       (about 0.12 dB) stands outside these figures, and the path-resistance check of ``make
       check-layout`` measures it instead (``gaunt:pex:hbt_wire_resistance``).
   * - DR8
     - With a 520 mV sine clock the switches steer for only 47 to 64 degrees of each half period,
       and the sample at 80 % of the half period fell into the next transition. The error was 18 %
       at the typical corner against a limit of 5 %, and still 5.4 % with a 5.8 ps trapezoid clock.
     - medium
     - The clock is the limited trapezoid of a 60 GHz buffer (520 mV, 5.8 ps edges), set in
       ``design.yaml``. The sample is taken at the middle of each output symbol.
     - Covered on the schematic: the settle testbench at three corners gives 2.0 %, 4.1 % and
       1.1 % (typical, slow, fast), sampled midway between the output's zero crossings.
       ``test_first_order_step_gives_the_hand_error`` (``tests/test_measure_settle.py``) holds the
       measurement to a synthetic first-order step within 0.2 points.
   * - DR9
     - Single Nx = 4 Gm and tail devices gave 16 mV of offset at 3 sigma over 40 samples, because
       the kit's mismatch model gives each instance the same spread whatever its Nx.
     - medium
     - Gm and tail devices are parallel single-emitter instances in a common-centroid pattern, at
       least 4 per Gm device and 8 per tail, with at least 0.3 V across each tail resistor.
     - Covered on the schematic: the offset testbench over 40 mismatch samples gives 8.7 mV at
       3 sigma, the worse of the two selections. The Gm devices are four Nx = 1 instances a side
       and each tail eight, each over its own 0.5 V resistor. The load resistors set most of the
       offset, so the rppd unit was made 3.6 um wide. The layout draws them in common centroid
       (ABBA in the pair and the tail arrays). After extraction the figure reads 15.1 mV, because
       signoff merges the four Gm instances of a side into one device
       (``gaunt:stretch:offset``).
   * - DR10
     - 20 clock periods covered only part of a 1 GHz input period, so one Gm device stopped 5 mV
       short of its full-scale VCE. The +600 mV settle stimulus took the low-side Gm VCE about 42 mV
       above anything the VCE run saw.
     - high
     - ``clocked`` runs 30 periods (one whole input period after two settling periods) and also
       static inputs at +600 and -600 mV both ways round, printing ``vce_max_v`` for each.
     - Covered on the schematic: ``clocked`` runs the 30-period sine case and both static cases at
       three corners and prints ``vce_max_v`` for each. The largest is 1.419 V, in the static cases,
       50 mV above the sine case.
   * - DR11
     - The 50 ohm port and termination halve the source voltage at the pins, so the transient
       testbenches put 0.5 V at the pins for a 1 V full scale. VCE read 108 mV low and compression
       about a quarter of its true value.
     - high
     - Full scale is 1 V differential peak-to-peak at the pins. The transient testbenches drive
       the pins directly and print the swing measured there.
     - Covered: every transient testbench drives the pins and prints the swing there, and its
       script fails outside 1 % (``test_swing_limit`` in ``tests/test_measure_large.py``,
       ``test_sine_swing_at_the_pins`` in ``tests/test_measure_clocked.py``).
   * - DR12
     - A quad that draws its base straps in a fixed crossed pattern either rejects the swapped pair
       of ``clock_polarity`` or ignores it. The fault copy then fails in the build or in LVS, which
       is a crash rather than a catch. ``re_halved`` has the same trap when one RE serves both
       sides.
     - high
     - The quad takes the base net of each pair, and the degenerated pair takes RE for each side.
       The primitives are signed off with a quad that has one pair reversed and a pair with
       unequal RE.
     - Covered at primitive level: ``degpair_uneq`` (RE of 94.6 ohm and 47.3 ohm) and
       ``quad_reversed`` (one pair's bases swapped) are signed off in ``signoff/primitives.toml``
       with their own rows, so the layouts that ``re_halved`` and ``clock_polarity`` produce build
       clean. In the core, ``re_halved`` shortens one side's RE units (a side's own length in the
       design file), because the pair has room for three parallel units a side. Both faults build
       the core's layout and are caught on its extracted netlist in the core run named in ``doc/results.rst``.

The review also noted one point without a number. The kit states its current-density limits for
105 C, while the slow corner runs at 125 C, and the kit gives no limit there. The current-density
check takes its currents at the fast corner (-40 C), which draws the most, and its report names that
corner and says that the kit states the limits for 105 C.

Second review of the plan
-------------------------

Each case was decided by the shortest ngspice 45 run on the kit's models at the specification's
corners, one thread.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 30 35

   * - Case
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - Case 1
     - RL was sized for the balanced tail current. A held full-scale input adds its signal current to
       one load, which at the fast corner carried 7.50 mA at full scale and 8.00 mA at +600 mV in the
       load-current deck (``degpair_eq`` with ideal 5 mA tails), 1.79 and 1.90 mA/um on the plan's
       4.2 um against 1.2 mA/um for rppd (SG13G2 Process Specification, section 2.8).
     - high
     - RL is sized for the tail current plus the held input's signal current at the corner that
       draws the most. It is five rppd units of 3.6 um in parallel, 18 um in all.
     - Covered in the circuit: the level plan (``doc/level_plan.rst``) gives 9.0 mA in the most
       heavily loaded RL at the fast corner with the held 600 mV input, 0.50 mA/um. The
       current-density check of ``make check-layout`` holds every load unit's body and heads on the
       core's GDS to it (``tests/test_checks_density.py``).
   * - Case 2
     - The testbenches held the input and clock common modes at one level each, while the drivers'
       emitter followers move with temperature. The follower deck gave a VBE 49.9 mV higher at
       -40 C and 79.5 mV lower at 125 C than at 27 C with the typical models, and the Gm VCE moves
       by as much when the clock is held.
     - medium
     - Every binding row also runs at the ends of each corner's common-mode range: both levels move
       by up to -50 mV at the fast corner and up to +80 mV at the slow corner, and the clock moves
       against the inputs by up to 50 mV either way.
     - Covered after extraction: the rows ``ROW_cm_CORNER`` of ``signoff/amux_core.toml`` are met
       at three corners on Magic's netlist in the core run named in ``doc/results.rst``, with the
       largest VCE at 1.467 V.

Review of the core's layout plan
--------------------------------

The limits are those of the SG13G2 Process Specification (section 2.15, Maximum Current Densities;
section 3.1, HBT parameters).

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 30 35

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - DR13
     - The plan's design currents were too low. With input 1 held at +600 mV, input 2 at -600 mV and
       the clock static, the fast corner gives 2.45 mA in each Gm instance, 9.78 mA in the selected
       switch and its cascode, 5.94 mA in each tail and 3.85 mA in RE, where the plan said 1.6 mA
       and 9.0 mA. The cascode primitive kept its collector strap on Metal1 at 7.4 um, good for
       7.4 mA.
     - high
     - The design currents are those of the held 600 mV input with the clock static at the fast
       corner. A strap that carries a switch or cascode current leaves Metal1 at once over at least
       25 Via1 cuts, and every npn13G2 emitter stays under ICMAX = 3.5 mA.
     - Partly covered: the level plan's current table (``doc/level_plan.rst``, ``make levels``)
       gives 2.45 mA in each Gm instance and 9.79 mA in the selected switch at the fast corner. The
       quads and the cascode pair are drawn for 9.8 mA, with 36 Via1 cuts on each collector, and
       the Gm collector straps of ``degpair_core`` are 3.6 um of Metal1 for 2.45 mA. Each
       primitive's guard refuses a current that a piece cannot carry
       (``tests/test_current_paths.py``, ``tests/test_switching_quad.py``,
       ``tests/test_cascode_pair.py``, ``tests/test_degenerated_pair.py``), and every cell is
       signed off in ``signoff run signoff/primitives.toml``. The core's own wiring is sized for
       the same currents, which its design file gives, and a build that a piece cannot carry is
       refused (``tests/test_amux_core_layout.py``); the core is DRC- and LVS-clean in the core run named in ``doc/results.rst``. The current-density check of ``make check-layout`` reads the GDS of the
       core and of every primitive with the operating point of the fast corner and holds every wire,
       via, contact, resistor head and emitter (worst wire 99.9 % of its limit, worst emitter
       70 % of ICMAX, ``tests/test_checks_density.py``).
   * - DR14
     - The degenerated pair as drawn has about 11.5 ohm of wiring a side between the Gm emitters and
       the RE midpoint. The gain falls by 0.08 dB an ohm and reaches -7.44 dB at the slow corner
       against -7 dB, while Magic, which gives no wire resistance on nets that touch an npn13G2,
       would judge about -6.7 dB.
     - high
     - The emitter-to-midpoint wiring is at most 3 ohm a side and equal on both sides, with RE heads
       on Metal2 over a full Via1 row, at least 12 cuts a via level and every piece sized for
       3.9 mA. The primitives' note gives the hand sum of the path.
     - Partly covered: the emitter path of ``degpair_core`` sums to 2.37 ohm a side, piece by
       piece in ``doc/primitives.rst``. Every build of the pair runs that sum and refuses a path
       over 3 ohm or unequal sides (``tests/test_degenerated_pair.py``). The core places two
       ``degpair_core`` cells and adds no wiring to the path (core note, Layout). The path-resistance
       check of ``make check-layout`` measures it on the core's GDS, 1.495 ohm and 1.484 ohm a side,
       and fails over 3 ohm or unequal sides (``tests/test_checks_resistance.py``). With that wiring
       in series with RE the schematic gives -6.66 dB at the slow corner (core note, Gain with the
       emitter wiring).
   * - DR15
     - The cascode divider resistors are 1 um wide. Rcas1 carries 1.19 mA and Rcas2 1.13 mA at the
       fast corner, while a head of three contacts carries 0.9 mA and its two Via1 cuts 0.8 mA, so
       the heads are 1.3 to 1.5 times over.
     - medium
     - The divider resistors are drawn 2 um wide at twice the length, which keeps the ratio, and the
       current-density check covers every resistor head, contact and via of the cell.
     - Covered in the circuit: Rcas1 and Rcas2 are 2 um wide and 2.425 um and 31.775 um long,
       which keeps 349 ohm and 4153 ohm, and the schematic's gain did not move by 0.001 dB at any
       corner. The ``bias_group`` cell's guard refuses a head current over its contacts or Via1
       cuts (``tests/test_bias_group.py``), and the cell is signed off in ``signoff run
       signoff/primitives.toml``. The core places that cell, and the core run named in ``doc/results.rst`` meets every row with it after extraction. The current-density check holds the
       divider's heads on the core's GDS (``tests/test_checks_density.py``).

Random fault draw
-----------------

Ten faults were drawn at random into ``cells/amux_core.spice`` and the core's testbenches were run on
each at three corners. Seven were caught.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 30 35

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - Offset
     - Three faults unbalance input 2's path and passed every binding row: one of Gm2's four n-side
       instances left out, the same on the p side, and one of Gm2's p-side tail units tied to Gm1's
       emitter in place of vee. With input 2 selected they give +9.3 mV, -9.3 mV and -23.3 mV of
       output offset at the typical corner (``signoff sim signoff/amux_core.toml offset --schematic
       --samples 0`` on each patched copy). No row looked at a systematic offset, and the
       per-selection offset rows had only an upper bound on a signed figure. The polarity row also
       passed a dead path.
     - high
     - Own binding rows hold the offset of each selection and their difference on the nominal
       netlist to 3.5 mV at every corner, the level at which a path offset difference makes a spur
       at the clock frequency 40 dB under a full-scale output sine. The per-selection mismatch rows
       are two-sided, and ``polarity_live`` holds each path's DC gain to at least 0.25 V/V.
     - Covered after extraction: the faults ``gm2n_device_lost``, ``gm2p_device_lost`` and
       ``gm2p_tail_cut`` fail ``offset_sys_in2`` and ``gm2_tails_cut`` fails ``polarity_live`` in
       the core run named in ``doc/results.rst``. Each changes the schematic and the layout alike,
       and a tail unit drawn into another pair's emitter node cannot be laid out, so the tail faults
       leave a unit's resistor out. ``tests/test_measure_offset.py`` holds the offset figures to
       their rows 0.1 mV past each limit.

Review of the plan for a flat, fast core
----------------------------------------

One reviewer had the plan's section on a flat, fast core after extraction and the signed slow,
typical and fast ac decks, and scaled the extracted capacitors by net group in copies of those decks.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 30 35

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - DR16
     - The budget left out the emitter nets' capacitance to the rails. The RE midpoint is a
       differential ground, so an emitter's capacitance to a rail lies across its RE as e_p to e_n
       does, at half the weight. With every other budget line at its limit and e to vee as
       extracted (32 fF a side), the peak was 2.0 dB at slow, 2.7 dB at tt and 3.2 dB at fast, and a
       vee track between the emitter buses made it 5.0 dB at slow and 6.9 dB at fast.
     - high
     - Each emitter net is budgeted as a whole, its capacitance to every other net with e_p to e_n
       counted twice, at most 10 fF a side. No shield track runs between the emitter buses.
     - Partly covered: ``make parasitics`` holds each Gm emitter net as its capacitance to every
       other net with e_p to e_n counted twice (line ``amux_core.emitter`` of the design file), and
       a hand case in ``tests/test_parasitics.py`` checks that figure. The redrawn tail array and
       degenerated pair keep the two emitter buses apart with nothing between them. The line still
       misses, 52.4 fF a side against 10 fF (``gaunt:budget:amux_core.emitter``), and so does the
       peaking row at every corner (``amux_core:spec:peaking*``). The signed ac decks of commit
       d148777 with the emitter nets' capacitance scaled by 0.65 meet the peaking row at every
       corner (core note, Results).
   * - DR17
     - With e_p to e_n cut to 5 fF and x, g and d as extracted, the bandwidth at slow fell to
       37.7 GHz, under the binding 40 GHz that the first layout meets. A cmim of 10 fF across RE gave
       41.2 GHz at slow and 1.01 dB of peak at fast, which leaves no room.
     - high
     - The x, g, d, dm and out capacitance comes down first (step 6a) and the emitter nets last
       (step 6b), and every landing keeps every binding row met at every corner. A designed cmim is
       used only with its fast-corner peak shown under 1.0 dB.
     - Covered: the x, g, d, dm and out capacitance came down first (the quad and floorplan
       run at commit 6e0cdee met every binding row, 84.2 GHz at slow). The redrawn emitter nets
       alone took the slow-corner bandwidth to 40.2 GHz and 39.0 GHz in the two runs of that branch,
       so they were merged only on top of step 6a. Merged, every binding row is met at every corner
       in the core run named in ``doc/results.rst``. No cmim is placed.
   * - DR18
     - Most of the budgeted capacitance lies inside the primitives. Extracted alone, each quad holds
       11.5 fF of d_p to x_p, 11.2 fF of d_n to x_n, 11.3 fF of x_p to x_n and 18.0 fF of g_p to
       g_n. The tail array holds 22.1 fF of e_p to e_n and the degenerated pair 28.0 fF, so the core
       would miss its d to x and e_p to e_n budgets before any routing.
     - medium
     - The budget is split per primitive and held by the same figure on the primitives' extracted
       netlists. The quad is redrawn first, then the core's floorplan, then the tail array and the
       degenerated pair.
     - Covered: each primitive of the core carries its share in the ``budget`` entry of its
       parameter file, and ``make parasitics`` holds it on the primitive's own extraction
       (``tests/test_core_parasitics.py``). The redrawn quad meets its x, x_p to x_n and d to x
       shares (12.2 fF, 2.4 fF and 0.16 fF), and the core its x and d to x lines. The shares that
       still miss are listed misses with their figures, each with a row in ``signoff/pending``.
   * - DR19
     - In Magic's RC netlist the node out_p holds 0 fF and its 21.4 fF sit on its pieces
       (out_p__...), and e1p holds 0 fF with 99.0 fF on its pieces, while x, g, d and dm are single
       nodes. A reader that matches whole names passes out and e at 0 fF, and a comparison with
       klayout-pex at an x or g net still agrees.
     - medium
     - The comparison with klayout-pex is made at one split net and at one single-node net, and a
       test case holds a budgeted net split into pieces, which must read its whole capacitance.
     - Covered: ``tests/cases/parasitics`` holds a budgeted out_p whose own node carries no
       capacitor, which must read its whole capacitance, and the core's out_p and e1p read 21.4 fF
       and 45.4 fF from their pieces. ``make kpex`` compares klayout-pex's ground and coupling
       capacitance with Magic's at e1p (split) and x_p (a single node) within 20 %
       (``tests/test_kpex_core.py``). out_p's coupling reads 46 % low there and is a listed miss
       (``gaunt:pex:klayout_pex``).

Supply and temperature crossings
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 30 35

   * - Case
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - Case 3
     - No corner ran the high supply hot, where the tails reached 1.62 V against 1.5 V.
     - high
     - Tail units 6 um long, dropping 0.5 V.
     - Covered: ``vce_hot_high``, ``vce_cold_low`` and ``compression_cold_low`` in the core run named
       in ``doc/results.rst``.
