AMUX core responses
===================

The extracted core meets every binding row of the specification and misses only the own peaking row,
which stands on the pending list. Its responses are not the schematic's. We show here the curves
behind the rows at each corner (tt, slow and fast, nominal common mode), with the schematic's curves
dashed beside them.

The extracted curves come from ``signoff run signoff/amux_core.toml`` at commit c409512 on main (the
layout with the reworked quads and floorplan, the redrawn tail arrays and degenerated pairs and a
dummy branch for each input, Magic's extraction). The schematic curves come from ``signoff sim
signoff/amux_core.toml dc offset clocked ac large settle pam4 --schematic --out build/schematic`` at
commit cc1fc64, as ``make results`` runs it. The pictures were drawn from both run folders by ``make
plots`` at commit cc1fc64, and the figures below were read from the same folders with
``gaunt.measure.ac``, ``gaunt.measure.settle``, ``gaunt.measure.pam4`` and the readers of
``gaunt.plots`` at that commit. A new run is drawn by running ``make plots`` after it, and the run
and commit above must then be updated.

Small-signal response
---------------------

Each Bode plot shows the magnitude of Sdd21 for the transparent path of each selection and, dotted,
for the deselected path. It marks the -3 dB line from the 1 GHz value, the 40 GHz bandwidth row and
the peaking row (1 dB above the 1 GHz value), and shows the group delay of the transparent path
below. The marks use the figures of ``gaunt.measure.ac``.

.. list-table:: Transparent path after extraction, input 1 selected (the schematic in brackets)
   :header-rows: 1

   * - corner
     - gain at 1 GHz (dB)
     - bandwidth (GHz)
     - peak (dB)
     - peak at (GHz)
     - group delay at 1 GHz and at its highest in the band (ps)
     - isolation at 20 GHz and at 40 GHz (dB)
   * - tt
     - -6.15 (-6.04)
     - 104.6 (148.1)
     - 1.85 (0)
     - 46.8
     - 3.8 and 6.5 (3.2 to 3.3)
     - 50.0 and 43.8 (68.1 and 93.2)
   * - slow
     - -6.61 (-6.53)
     - 74.5 (107.3)
     - 1.36 (0)
     - 33.1
     - 5.6 and 8.6 (4.4 to 4.7)
     - 45.3 and 40.7 (48.9 and 51.6)
   * - fast
     - -5.85 (-5.73)
     - 140.4 (194.1)
     - 2.20 (0)
     - 61.7
     - 2.6 and 5.0 (2.3 to 2.6)
     - 52.7 and 46.5 (95.1 and 74.5)

.. figure:: img/amux_core_bode_tt.png

   At tt the response rises 1.85 dB to a broad peak at 46.8 GHz and comes back to its 1 GHz value at
   81.3 GHz. The group delay climbs from 3.8 ps to 6.5 ps at 60 GHz, where the schematic's stays
   between 3.2 ps and 3.3 ps. The leakage of the deselected path enters the picture at 30 GHz and
   peaks at -42.6 dB near 91 GHz. The least isolation inside the band is 33.9 dB at 102 GHz.

.. figure:: img/amux_core_bode_slow.png

   At slow the peak is lowest (1.36 dB at 33.1 GHz) and the response is back at its 1 GHz value at
   55.6 GHz. The group delay runs from 5.6 ps to 8.6 ps at 45 GHz. The leakage peaks at -43.7 dB near
   69 GHz, and the least isolation inside the band is 34.2 dB at 74 GHz.

.. figure:: img/amux_core_bode_fast.png

   At fast the peak is highest (2.20 dB at 61.7 GHz), and the response stays above its 1 GHz value up
   to 111.0 GHz. The group delay runs from 2.6 ps to 5.0 ps at 78 GHz. The leakage peaks at -42.5 dB
   near 118 GHz, and the least isolation inside the band is 34.2 dB at 138 GHz.

The two selections agree within 0.005 dB in gain, 0.001 dB in peak, 0.03 GHz in bandwidth and 0.08 dB
in isolation at 20 GHz at every corner, so each picture shows one curve over the other. At 20 GHz the
leakage lies below the lower edge of each picture (-55.3 dB at tt, -51.0 dB at slow and -57.9 dB at
fast), and it rises to its peak a little below the bandwidth. The schematic's leakage stays at least
41.5 dB under the transparent path everywhere in its band.

Settling at the 28 GHz clock
----------------------------

Each settle picture shows the differential output against time, with input 1 held at +600 mV and
input 2 at -600 mV, the static output level of each selection and the samples at the middle of each
output symbol (midway between the output's zero crossings), as ``gaunt.measure.settle`` takes them.

.. figure:: img/amux_core_settle_tt.png

   At tt the output is sampled at 279 mV and -279 mV, 6.7 % short of the static levels of 299 mV
   and -298 mV, where the schematic comes within 2.0 %. The waveform's own peaks reach 286 mV, about
   2 ps after each symbol middle.

.. figure:: img/amux_core_settle_slow.png

   At slow the samples reach 257 mV against 279 mV (8.0 %, the schematic 4.1 %).

.. figure:: img/amux_core_settle_fast.png

   At fast the samples reach 298 mV against 311 mV (4.3 %, the schematic 1.1 %), the only corner
   within the settling row's 5 %.

There is no ringing and no slow tail in these waveforms. The samples of every measured symbol of a
selection agree within 0.06 mV at every corner, and both selections miss by the same share within
0.11 point. The error is a swing that is too small in every symbol, and even the waveform's peaks stay
6 mV (fast) to 18 mV (slow) under the static levels. The output crosses zero 1.1 ps (fast) to 1.6 ps
(slow) after the schematic's. Here the output is switched by the clock with both inputs held, so the
error belongs to the switching path rather than to the input path whose peak the Bode plots show. We
have not separated the two further.

PAM4 eye
--------

Each eye picture overlays the output over two symbol periods, from half a symbol before each clock
crossing, coloured by the code of the symbol that starts at the crossing. The three openings are
marked at the best phase, as ``gaunt.measure.pam4`` finds them. Below the eye, the first 40 symbols
of the output are drawn against time beside a staircase of each code's mean level at the best phase.

.. list-table:: PAM4 eye at 56 GS/s (the schematic in brackets)
   :header-rows: 1

   * - corner
     - smallest eye (mV)
     - best phase (ps)
     - output extremes (mV)
     - mean level of code 3 (mV)
   * - tt
     - 152.1 (161.1)
     - 16.1 (14.9)
     - 298 and -289 (261 and -253)
     - 242 (251)
   * - slow
     - 133.8 (146.3)
     - 16.8 (15.4)
     - 283 and -278 (250 and -243)
     - 228 (233)
   * - fast
     - 162.6 (169.1)
     - 15.2 (14.8)
     - 287 and -277 (271 and -263)
     - 256 (262)

.. figure:: img/amux_core_eye_tt.png

   At tt the three eyes open by 152.8 mV, 155.0 mV and 152.1 mV (lowest first). Where an outer code
   follows itself, the output bumps up to 55 mV past its level (297.5 mV against a code 3 level of
   242.4 mV) about 6.5 ps after the clock crossing and is back within 10 mV of it by 11.9 ps. A step of
   one level overshoots by at most 17 mV. Every code spreads over 5 mV to 7 mV at the best phase
   (2 mV on the schematic).

.. figure:: img/amux_core_eye_slow.png

   At slow the eye is the smallest (133.8 mV). The bump of a repeated outer code also reaches 56 mV
   (-278.3 mV against a code 0 level of -222.5 mV), about 9 ps after the crossing. At the best phase
   the outer codes still lie up to 14 mV from their mean level, after repeats and after steps alike,
   so codes 0 and 3 spread over 23 mV and 26 mV and the inner codes over 10 mV and 12 mV (5 mV to 6 mV
   on the schematic).

.. figure:: img/amux_core_eye_fast.png

   At fast the eye is the widest (162.6 mV) and the bump the smallest (32 mV, 287.4 mV against
   255.7 mV, about 4.5 ps after the crossing). Every code spreads over 4 mV at the best phase
   (1 mV to 2 mV on the schematic).

The schematic's output passes its outer levels by at most 17 mV at any corner, and its largest
excursions also come at repeated outer codes. The extracted core's best phase lies 0.4 ps (fast) to
1.4 ps (slow) later than the schematic's.

Findings
--------

- The own peaking row is missed at every corner, with 1.85 dB at tt, 1.36 dB at slow and 2.20 dB at
  fast against 1 dB, where the schematic is flat. The bandwidth row and its 60 GHz stretch row pass
  (74.5 GHz at slow), but the bandwidth is 28 % to 31 % under the schematic's and the response stays
  above its 1 GHz value up to 81.3 GHz at tt and 111.0 GHz at fast.
- The group delay of the transparent path varies by 2.4 ps to 3.1 ps across the band at every
  corner, about a sixth of a PAM4 symbol (17.86 ps). On the schematic it varies by less than 0.4 ps.
- The isolation row is read at 20 GHz (45.3 dB at slow), before the leakage has risen. The least
  isolation inside the band is 33.9 dB at tt (102 GHz), 8.9 dB over the row's 25 dB and 8 dB to
  10 dB under the schematic's at every corner.
- The settling stretch row is missed at tt (6.7 %) and slow (8.0 %) and met at fast (4.3 %) against
  5 %, where the schematic gives 2.0 %, 4.1 % and 1.1 %. The error is a swing that is too small, with
  no ringing, no tail and no difference between the selections.
- The PAM4 eye stretch row passes with 133.8 mV at slow, but where an outer code follows itself the
  output bumps up to 55 mV past its level at tt and 56 mV at slow (32 mV at fast, at most 17 mV on
  the schematic). The bump comes with the clock crossing rather than with a step of the input, because
  a step of three levels overshoots by only 1 mV to 8 mV. At slow the outer codes are still up to
  14 mV from their mean level at the best phase, where codes 0 and 3 spread over 23 mV and 26 mV.
