Design review findings
======================

The design review of the Gaunt plan found twelve faults in an earlier version of the plan, DR1 to
DR12. The plan now carries a fix for each. This note gives, for every finding, the case that failed,
its severity, the fix and the test or signoff run that holds it.

Steps 1 to 3 of the order of work are built: the library's primitives, each signed off in
``signoff/primitives.toml`` and checked by ``make check-layout``, and the core's schematic with every
testbench, judged on the schematic at three corners in ``signoff/amux_core.toml``. The core has no
layout yet, so that run ends in SIGNOFF OPEN. Coverage that belongs to a later step names that step and its key in
``signoff/pending``.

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
     - Partly covered: the spec faults ``re_halved``, ``clock_polarity`` and ``gm2_polarity`` are
       caught on the schematic in ``signoff run signoff/amux_core.toml``, because ``make views``
       renders the patched design file into the schematic. Not covered yet: the same on the
       klayout-pex netlist, step 6 (``gaunt:pex:klayout_pex``). No extracted netlist exists today.
   * - DR2
     - The VCE testbench probed nodes by their schematic names, which a klayout-pex netlist does
       not have. Every run was void and the row failed at every corner on a correct core.
     - high
     - ``clocked`` is a command testbench. It reads ``$SIGNOFF_NETLIST``, takes every npn13G2 with
       its own collector and emitter nodes, and fails when the count differs from the schematic's.
     - Covered on the schematic: ``clocked`` runs at three corners in ``signoff/amux_core.toml``,
       and ``test_netlist_one_device_short_exits_nonzero`` and
       ``test_committed_schematic_one_device_short_fails`` (``tests/test_measure_clocked.py``) fail
       a netlist one device short. The reader has not yet met a klayout-pex netlist (step 6,
       ``gaunt:pex:klayout_pex``).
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
       Not covered yet: the ``ring_gap`` fault on the core's layout, step 4
       (``amux_core:faults:ring_gap``).
   * - DR4
     - A ``.ci/run`` of 75 minutes met the plan's budget of 120 minutes and broke the required 60.
       Installs, two venvs and six fault copies were left out of the plan's 45-minute target.
     - high
     - The whole ``.ci/run`` must end within 60 minutes, installs included, and we aim at 40
       minutes on 2 cores. ``make views`` rebuilds only what is out of date.
     - Partly covered: the stage times of ``.ci/run`` with the first cell are recorded in the
       timing table of the project README (step 1). Not covered yet: the same timing with the core
       in CI, step 4 (``gaunt:ci:timing_core``).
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
       schematic in ``signoff run signoff/amux_core.toml``. Not covered yet: the test with an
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
     - Covered on the schematic: the ``ac`` testbench at three corners gives -6.05 dB at the
       typical corner, -6.53 dB at the slow corner and -5.73 dB at the fast one (margins 0.47 dB
       and 0.73 dB, ``doc/schematic_results.rst``). RL and RE are one rppd unit. Not covered yet:
       the gain after extraction, step 4 (``gaunt:layout:amux_core``).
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
       least 4 per Gm device and 8 per tail, with about 0.3 V across each tail resistor.
     - Covered on the schematic: the offset testbench over 40 mismatch samples gives 9.1 mV at
       3 sigma, the worse of the two selections. The Gm devices are four Nx = 1 instances a side
       and each tail eight, each over its own 0.3 V resistor. The load resistors set most of the
       offset, so the rppd unit was made 3.6 um wide. The common-centroid placement comes with the
       layout, step 4.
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
       clean. Both faults are caught on the core's schematic. Not covered yet: the two faults on the
       core's layout, which does not exist yet (step 4, ``gaunt:layout:amux_core``).

The review also noted one point without a number. The kit states its current-density limits for
105 C, while the slow corner runs at 125 C, and the kit gives no limit there. The current-density
check will write the temperature of the currents it used into its report. It is not built yet, step
5 (``gaunt:check:current_density``).

Cases from a second review of the plan
--------------------------------------

Two further cases were raised against the plan. For each we ran the shortest simulation that
decides it, with ngspice 45 on the kit's models (``cornerHBT.lib`` and ``cornerRES.lib``), one
thread, at the corners of the specification:

- typical: ``hbt_typ`` and ``res_typ`` at 27 C
- fast: ``hbt_bcs`` and ``res_bcs`` at -40 C
- slow: ``hbt_wcs`` and ``res_wcs`` at 125 C

Both cases bear on parts that are not built yet, namely the core's schematic, the current-density
check and the common-mode testbenches. They are listed in ``signoff/pending`` under
``gaunt:check:current_density`` and ``gaunt:bench:common_mode_range``.

Case 1. Load current at a held full-scale input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan sizes RL for the balanced tail current. With 5 mA a tail and the kit's rule of 1.2 mA/um
for rppd (SG13G2 Process Specification, section 2.8), RL must be at least 4.2 um wide. A held input
adds its signal current to one side. With RE = 95 ohm and re of about 5 ohm, +0.5 V differential
gives about 2.5 mA of signal current, so one load carries about 7.5 mA (1.8 mA/um at 4.2 um), and
+600 mV gives about 8 mA. The case asks for RL to be sized for the tail current plus the full-scale
signal current at the corner that draws the most.

The load-current deck includes the cell ``degpair_eq`` (four Nx = 1 npn13G2 a side, and RE of two
rppd units a side between each emitter and the midpoint) with ideal 5 mA tails at ``e_p`` and
``e_n``. Each
collector is loaded by one rppd unit (4.5 um by 0.55 um) from 0 V, in series with a 1.2 V source
that stands in for the switch and cascode and puts the collectors near -1.5 V. The bases sit at
-2.0 V common mode with 0, +0.5 V and +0.6 V differential, and an operating point is taken at each.
The Gm devices stayed in forward-active operation (VCE from 0.99 V to 1.89 V). The table gives the
larger of the two load currents.

.. list-table::
   :header-rows: 1

   * - Corner
     - Differential input (V)
     - Load current (mA)
     - On 4.5 um (mA/um)
     - On 4.2 um (mA/um)
     - Width for 1.2 mA/um (um)
   * - typical
     - 0
     - 4.99
     - 1.11
     - 1.19
     - 4.16
   * - typical
     - +0.5
     - 7.30
     - 1.62
     - 1.74
     - 6.09
   * - typical
     - +0.6
     - 7.76
     - 1.72
     - 1.85
     - 6.47
   * - fast
     - 0
     - 5.00
     - 1.11
     - 1.19
     - 4.16
   * - fast
     - +0.5
     - 7.50
     - 1.67
     - 1.79
     - 6.25
   * - fast
     - +0.6
     - 8.00
     - 1.78
     - 1.90
     - 6.67
   * - slow
     - 0
     - 4.97
     - 1.11
     - 1.18
     - 4.14
   * - slow
     - +0.5
     - 7.10
     - 1.58
     - 1.69
     - 5.92
   * - slow
     - +0.6
     - 7.52
     - 1.67
     - 1.79
     - 6.27

The tails and RE set the load current, so it does not depend on the width of RL, and the 4.2 um
column is the same current in a narrower resistor. The fast corner draws the most, because RE is
lowest there (the rppd unit measured 44.8 ohm in this deck, against 47.3 ohm at the typical corner).

The case holds. At the fast corner a held full-scale input puts 7.50 mA through one load, which is
1.79 mA/um at the plan's 4.2 um and 1.67 mA/um on the 4.5 um unit, against 1.2 mA/um. The +600 mV
stimulus gives 8.00 mA (1.90 and 1.78 mA/um). The kit's rule needs RL at least 6.25 um wide for full
scale and 6.67 um for +600 mV. Only the balanced current (1.11 mA/um on the 4.5 um unit) meets it.
A load carries this current continuously whenever both inputs hold the same full-scale level, which
DAC data can do for any length of time. In the core the load current is the Gm collector current
less the base currents of the switch and cascode, which lowers these figures only slightly.

Note that RL and RE are built from one rppd unit, so a wider unit widens RE too, and its length must
change to keep 47.3 ohm. The current-density check is to hold every load resistor at its largest
continuous current (``gaunt:check:current_density``, step 5).

The core's schematic takes the fix. RL is five rppd units of 3.6 um in parallel, 18 um wide in all.
In the level plan (``doc/level_plan.rst``) the most heavily loaded resistor carries 9.0 mA at the fast
corner with the static 600 mV input (out_n at -0.403 V across 45 ohm), which is 0.50 mA/um. The
check itself is not built yet.

Case 2. Input common mode over temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The testbenches hold the input and clock common modes at one level each. The emitter followers
that drive the inputs move with temperature, by the case's estimate about -1.2 mV/K in VBE, or
about 80 mV between 27 C and -40 C. With the clock common mode held, the Gm VCE moves by about as
much, and no row covers the common-mode range.

The follower deck places four Nx = 1 npn13G2 in parallel as an emitter follower, with the collector
at 0 V, the base at -1.0 V and an ideal 4 mA current sink to -4.5 V (1 mA a device). It was also
run at 2 mA and 5 mA. The kit's self-heating is on. VBE was taken from an operating point at each
temperature, with the typical HBT models and with the models of the matching corner.

.. list-table::
   :header-rows: 1

   * - HBT models
     - VBE at -40 C (mV)
     - VBE at 27 C (mV)
     - VBE at 125 C (mV)
   * - ``hbt_typ``
     - 918.3
     - 868.4
     - 789.0
   * - ``hbt_bcs``
     - 905.0
     - 854.5
     - 773.7
   * - ``hbt_wcs``
     - 933.2
     - 884.4
     - 807.0

With the typical models VBE rises by 49.9 mV from 27 C to -40 C (-0.74 mV/K) and falls by 79.5 mV
from 27 C to 125 C (-0.81 mV/K). At 2 mA and 5 mA the drifts are 48.7 mV to 53.8 mV toward -40 C
and 77.5 mV to 85.8 mV toward 125 C. Between the corners as the specification pairs them, VBE is
36.6 mV above typical at the fast corner (905.0 mV) and 61.5 mV below it at the slow corner
(807.0 mV), a span of 98 mV. With self-heating turned off (``selft=0``) every VBE is about 17 mV
higher and the typical drifts are 50.3 mV and 79.7 mV, so the drift does not come from
self-heating.

The case holds, with a smaller figure on the cold side than its estimate. The input common mode at
the pins falls by about 50 mV at -40 C and rises by about 80 mV at 125 C when the driver's base is
held. With the clock common mode held, the Gm VCE rises toward the 1.5 V limit of the ``vce`` row at
the fast corner and falls toward saturation at the slow corner, where the supply is lowest. The
binding testbenches at the least and greatest input and clock common modes of each corner, with the
driver's VBE drift included, are not written yet (``gaunt:bench:common_mode_range``).

For the core as designed, the level plan gives a largest VCE of 1.419 V, on the Gm device whose input
is low in the static case. That VCE is the clock's high level less the input level, so a 50 mV fall
of the input common mode at -40 C with the clock held would put it near 1.47 V, inside the limit but
with little margin, and 80 mV the other way at 125 C takes it from the tails.

The binding rows now run at the ends of a common-mode range for each corner: both levels move
together by 0 V at 27 C, by up to -50 mV at the fast corner and by up to +80 mV at the slow corner,
and the clock moves against the inputs by up to 50 mV either way. Every such row is met on the
schematic (``signoff/amux_core.toml``, rows ``ROW_cm_CORNER``). The largest VCE is 1.469 V, with the
clock 50 mV above its nominal place against the inputs. The drift alone leaves the Gm VCE unchanged,
as the level plan predicts.
