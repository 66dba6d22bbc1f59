AMUX core responses
===================

The extracted core meets every binding row of the specification and misses only the own peaking row,
which stands on the pending list. Its responses are not the schematic's. We show here the curves
behind the rows at each corner (tt, slow and fast, nominal common mode), with the schematic's curves
dashed beside them.

The extracted curves come from ``signoff run signoff/amux_core.toml`` at commit 111d2de on main (the
first layout of the core, Magic's RC extraction). The schematic curves come from ``signoff sim
signoff/amux_core.toml ac settle pam4 --schematic --corner tt,slow,fast --out build/schematic`` at the
same commit. The pictures were drawn from both run folders by ``make plots`` at commit 3421601. A new
run is drawn by running ``make plots`` after it, and the run and commit above must then be updated.

Small-signal response
---------------------

Each Bode plot shows the magnitude of Sdd21 for the transparent path of each selection and, dotted,
for the deselected path. It marks the -3 dB line from the 1 GHz value, the 40 GHz bandwidth row and
the peaking row (1 dB above the 1 GHz value), and shows the group delay of the transparent path
below. The marks use the figures of ``gaunt.measure.ac``.

.. list-table:: Transparent path after extraction, both selections (the schematic in brackets)
   :header-rows: 1

   * - corner
     - gain at 1 GHz (dB)
     - bandwidth (GHz)
     - peak (dB)
     - peak at (GHz)
     - group delay at 1 GHz and at its highest (ps)
     - isolation at 20 GHz and at 40 GHz (dB)
   * - tt
     - -5.90 (-6.04)
     - 77.8 (146.9)
     - 4.80 (0)
     - 31.6
     - 0.7 and 10.2 (3.2 to 3.3)
     - 30.6 and 26.7 (71.7 and 64.6)
   * - slow
     - -6.38 (-6.53)
     - 54.9 (105.7)
     - 3.52 (0)
     - 22.9
     - 3.5 and 13.1 (4.5 to 4.7)
     - 28.7 and 26.4 (49.8 and 55.4)
   * - fast
     - -5.58 (-5.73)
     - 105.3 (193.0)
     - 5.87 (0)
     - 41.7
     - -0.9 and 8.1 (2.3 to 2.6)
     - 32.0 and 27.2 (82.6 and 67.6)

.. figure:: img/amux_core_bode_tt.png

   At tt the response rises 4.80 dB to a broad peak at 31.6 GHz and stays above its 1 GHz value up
   to 64.6 GHz, so the 77.8 GHz bandwidth is held up by the peak. The group delay climbs from 0.7 ps
   to 10.2 ps at the peak, where the schematic's is flat at 3.3 ps.

.. figure:: img/amux_core_bode_slow.png

   At slow the peak is lower (3.52 dB at 22.9 GHz) and the response falls below its 1 GHz value at
   44.7 GHz, so the bandwidth row's 54.9 GHz is the least margin of the three corners. The group delay
   runs from 3.5 ps to 13.1 ps.

.. figure:: img/amux_core_bode_fast.png

   At fast the peak is highest (5.87 dB at 41.7 GHz), and the response stays above its 1 GHz value up
   to 89.1 GHz. The group delay is negative at low frequency (-0.9 ps), as the zero lies below the
   poles, and rises to 8.1 ps at the peak.

The two selections agree to 0.002 dB in gain and peak and to 0.02 GHz in bandwidth at every corner,
so each picture shows one curve over the other. The deselected path's leakage rises with frequency to about -28 dB near 40 GHz at tt
(-30 dB at 29.5 GHz at slow, -26 dB at 51 GHz at fast). The isolation row is read at 20 GHz, but the
least isolation inside the band is 26.2 dB at 52.5 GHz at tt, 26.4 dB at 38.9 GHz at slow and 25.6 dB
at 69.2 GHz at fast. The schematic's leakage stays more than 38 dB under the transparent path
everywhere in its band.

Settling at the 28 GHz clock
----------------------------

Each settle picture shows the differential output against time, with input 1 held at +600 mV and
input 2 at -600 mV, the static output level of each selection and the samples at the middle of each
output symbol (midway between the output's zero crossings), as ``gaunt.measure.settle`` takes them.

.. figure:: img/amux_core_settle_tt.png

   At tt the output swings as a smooth near-sine between 256 mV and -256 mV, 16.3 % short of the
   static levels of 306 mV, where the schematic comes within 2.0 %.

.. figure:: img/amux_core_settle_slow.png

   At slow the swing is 209 mV against 285 mV (26.4 %, the schematic 4.1 %), and the output lags the
   schematic by a few ps.

.. figure:: img/amux_core_settle_fast.png

   At fast the swing is 289 mV against 320 mV (9.7 %, the schematic 1.1 %).

There is no ringing and no slow tail in these waveforms. The samples of the first measured symbol
and of the last one agree within 0.5 mV at every corner, and both selections miss by the same share
within 0.1 point. The error is a swing that is too small in every symbol. Here the output is switched
by the clock with both inputs held, so the error belongs to the switching path rather than to the
input path whose peak the Bode plots show. We have not separated the two further.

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
     - 111.8 (160.9)
     - 18.3 (14.9)
     - 358 and -359 (261 and -252)
     - 255 (251)
   * - slow
     - 30.9 (146.3)
     - 19.9 (15.4)
     - 314 and -308 (249 and -242)
     - 227 (233)
   * - fast
     - 145.0 (169.0)
     - 15.6 (14.6)
     - 391 and -385 (272 and -261)
     - 271 (262)

.. figure:: img/amux_core_eye_tt.png

   At tt the outer levels overshoot by up to about 100 mV (358 mV against a code 3 level of
   255 mV) after a large step, and the overshoot decays over about one symbol. Codes 0 and 3 each
   spread over about 90 mV at the best phase, the inner codes over about 40 mV.

.. figure:: img/amux_core_eye_slow.png

   At slow the eye is nearly closed (30.9 mV). The output overshoots after large steps (314 mV against
   227 mV), and every code spreads over 87 mV to 115 mV at the best phase (5 mV to 6 mV on the
   schematic).

.. figure:: img/amux_core_eye_fast.png

   At fast the eye is the widest (145.0 mV), but the overshoot is the largest (391 mV against
   271 mV). Codes 0 and 3 spread over about 60 mV at the best phase, the inner codes over about
   24 mV.

The schematic's output passes its outer levels by at most 16 mV at any corner. The extracted core's
best phase lies 1.0 ps (fast) to 4.5 ps (slow) later than the schematic's.

Findings
--------

- The bandwidth row passes at every corner only because of the peak. At tt the response is above
  its 1 GHz value up to 64.6 GHz, and at fast up to 89.1 GHz.
- The group delay of the transparent path varies by 9.0 ps to 9.6 ps across the band at every
  corner, about half a PAM4 symbol (17.86 ps). On the schematic it varies by less than 0.3 ps.
- The isolation row passes at 20 GHz, but the leakage keeps rising up to 40 to 50 GHz. The least
  isolation inside the band is 25.6 dB at fast, 0.6 dB over the row's 25 dB.
- The PAM4 eye stretch row passes at slow with 30.9 mV, but the waveform overshoots by about 40 %
  of the outer level after large steps at every corner, and the overshoot decays over about one
  symbol.
- The settling error is a swing that is too small, with no ringing, no tail and no difference
  between the selections.
