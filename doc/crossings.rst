Crossing corners
================

The sign-off corners pair slow transistors with the cold end, the low supply and high
passives (``ss_cold``), and fast transistors with the hot end, the high supply and low
passives (``ff_hot``). The supply and temperature ranges of the specification and the
kit's separate transistor and passive corners allow other pairings, and some of them
move w0, the tuned current and the headroom further than either sign-off corner does. Each
block's shortest bench is therefore run once at four crossing corners, outside CI, and
judged by the project rows and the specification's rows of its bench. The tuning range is
run at every crossing of the supply and temperature ends as well. A fixed-seed mismatch run of the
whole calibration at the two ends of the tone range is recorded here as well, because
there the limiter offsets meet the margin at the end codes (design review, case E3).

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply, V
     - Temperature, C
     - res and cap
     - Crossing
   * - ``ff_hot_low_supply``
     - ff
     - 1.62
     - 85
     - low
     - fast and hot at the low supply
   * - ``ff_hot_passives_high``
     - ff
     - 1.98
     - 85
     - high
     - passives against fast transistors
   * - ``ss_cold_passives_low``
     - ss
     - 1.62
     - -40
     - low
     - passives against slow transistors
   * - ``ss_hot``
     - ss
     - 1.62
     - 85
     - high
     - slow at the hot end
   * - ``tt_cold_low_supply``
     - tt
     - 1.62
     - -40
     - nominal
     - supply and temperature
   * - ``tt_cold_high_supply``
     - tt
     - 1.98
     - -40
     - nominal
     - supply and temperature
   * - ``tt_hot_low_supply``
     - tt
     - 1.62
     - 85
     - nominal
     - supply and temperature
   * - ``tt_hot_high_supply``
     - tt
     - 1.98
     - 85
     - nominal
     - supply and temperature
   * - ``ss_cold_high_supply``
     - ss
     - 1.98
     - -40
     - high
     - supply and temperature
   * - ``ss_hot_high_supply``
     - ss
     - 1.98
     - 85
     - high
     - supply and temperature
   * - ``ff_cold_low_supply``
     - ff
     - 1.62
     - -40
     - low
     - supply and temperature
   * - ``ff_cold_high_supply``
     - ff
     - 1.98
     - -40
     - low
     - supply and temperature

Each of the first four crossings moves one axis of a sign-off corner, and slow transistors
are taken at the hot end as well as the cold one, because the tuning law names slow
transistors with the hot end and the low supply as the far end of the tuning range. The
other eight complete the twelve crossings of 1.62 and 1.98 V with -40 and 85 C for each
transistor corner, the passives following the transistors as in the sign-off corners
(``ss_cold``, ``ff_hot``, ``ff_hot_low_supply`` and ``ss_hot`` are four of them). They are
run for the tuning range and for a calibration at each range end. Crossings of passives
against transistors that also move the supply or the temperature are not run.

The corners are defined in ``benches/crossings.toml``, which includes the project's
sign-off configuration and adds only the crossing corners. They must stay out of
``signoff/``, where every row would run at them in CI.

Running
-------

``make crossings_range`` runs the ``tuning`` bench at the ten crossings that are not
sign-off corners, then a calibration to 16 MHz at ``ff_cold_high_supply`` and one to
24 MHz at ``ss_hot``, where the range ends lie nearest the tone range.

``make crossings_passband`` runs the ``passband`` bench at the same ten crossings with
the notch at 16, 20 and 24 MHz.

``make crossings`` runs the block benches ``gm_tuned``, ``biquad``, ``dac``,
``dac_step``, ``buffer``, ``mux``, ``startup``, ``tuning``, ``bp_load`` and the command
bench ``stability`` and the common-mode kick ``cm_kick`` at the four corners, without
mismatch samples. ``make
range_end_mismatch`` runs ``calibrate`` with four mismatch samples at ``ss_cold`` with a
24 MHz tone and at ``ff_hot`` with a 16 MHz tone. signoff adds the nominal run of each
case, so the target makes ten calibrations. The samples are signoff's fixed seeds 1 to
4, the same draws as the first four samples of the mismatch rows. Both targets use
``CORES`` processes (default 2) and write to ``build/signoff/`` unless
``CROSSING_OUT`` or ``RANGE_END_OUT`` is given. Both exit non-zero when a row is missed,
and ``range_end_mismatch`` runs both cases before it does.

The sections on the present design simulate the biquad core from its extraction and the
other blocks from their schematics. The sections at 835e509 come from the schematic
netlists of an earlier design.

Supply and temperature crossings
--------------------------------

The tuning runs and calibrations below were made on commit 5f8b311 (``make
crossings_range``), before the FSM took the mean of its two searches in the log of the
DAC current, one ``signoff sim benches/crossings.toml`` process a bench and corner, up
to eight side by side. Each tuning run took 2.0 to 10.9 minutes and each calibration
6.1 to 6.2. The ``ss_cold`` and ``ff_hot`` figures come from the CI run named in the
README. The rows are ``tuning_low`` (at most 14.8 MHz at the bottom of band 0) and
``tuning_high`` (at least 25.8 MHz at the top of band 3 with the half step). Figures in
bold miss their row.

.. list-table::
   :header-rows: 1

   * - Transistors
     - Supply, V
     - Temperature, C
     - Bottom, MHz
     - Top, MHz
   * - tt
     - 1.62
     - -40
     - 13.74
     - 32.41
   * - tt
     - 1.98
     - -40
     - **15.86**
     - 32.65
   * - tt
     - 1.62
     - 85
     - 9.74
     - **21.00**
   * - tt
     - 1.98
     - 85
     - 11.35
     - **23.11**
   * - ss
     - 1.62
     - -40
     - 11.05
     - 28.34
   * - ss
     - 1.98
     - -40
     - 12.88
     - 27.19
   * - ss
     - 1.62
     - 85
     - 8.31
     - **18.40**
   * - ss
     - 1.98
     - 85
     - 9.63
     - **19.95**
   * - ff
     - 1.62
     - -40
     - **17.16**
     - 38.13
   * - ff
     - 1.98
     - -40
     - **19.69**
     - 39.58
   * - ff
     - 1.62
     - 85
     - 10.82
     - **23.19**
   * - ff
     - 1.98
     - 85
     - 12.91
     - 26.18

Both rows hold at four of the twelve crossings. The same runs miss ``tuning_overlap``
(at least 15%) with 14.58 to 14.92% at ss, 1.98 V, 85 C, tt, 1.98 V, 85 C and ff,
1.98 V, -40 C, and ``tuning_step`` (at most 0.7%) with 0.72 to 0.97% at ff, 1.62 V,
85 C, ff, 1.62 V, -40 C and tt, 1.62 V, -40 C. A tone outside the range is kept at an
end code. The calibration to 16 MHz at ff, 1.98 V, -40 C kept band 0, code 0 with the
half step, whose notch lies 23.2% above the tone, with 7.7 dB of depth and 8.0 dB of
rejection. The one to 24 MHz at ss, 1.62 V, 85 C kept the top code, 23.4% low, with
5.6 dB of depth. Each calibration took 275 cycles. The earlier run on the circuits of
commit 5921d18 gave the same misses, each range end within 0.6% of these. The cause, and
three attempts on the DAC's reference that did not close it, are in the failure log
(Tuning range at the supply and temperature crossings).

Loop stability at the crossings
-------------------------------

The ``stability`` bench, which breaks each common-mode and replica loop in the extracted
core inside the whole analog part at both code ends, was run with the same circuits at
the ten crossings above and at ``ss_cold_passives_low`` and ``ff_hot_passives_high``
(``signoff sim benches/crossings.toml stability --corner NAME --samples 0``); each run
took 5 to 18 minutes. The ``ss_cold`` figure comes from the CI run named in the README. The least phase margin of every loop, in degrees, against 45:

.. list-table::
   :header-rows: 1

   * - Corner
     - Least margin, loop
   * - ``tt_cold_low_supply``
     - 66.4, sum
   * - ``tt_cold_high_supply``
     - 58.4, sum
   * - ``tt_hot_low_supply``
     - 70.9, sum
   * - ``tt_hot_high_supply``
     - 75.8, sum
   * - ``ss_cold``
     - 59.2, bp at the top code
   * - ``ss_cold_high_supply``
     - 59.6, sum
   * - ``ss_hot``
     - 63.9, sum
   * - ``ss_hot_high_supply``
     - 61.9, sum
   * - ``ff_cold_low_supply``
     - 65.9, sum
   * - ``ff_cold_high_supply``
     - 60.6, sum
   * - ``ff_hot_low_supply``
     - 84.0, sum replica
   * - ``ff_hot_passives_high``
     - 81.8, sum replica
   * - ``ss_cold_passives_low``
     - **2.1**, lp at the top code (bp 2.7)

At ``ss_cold_passives_low`` (slow transistors, low passives, 1.62 V, -40 C), at the top
of band 3, the lp and bp common-mode loops have 2.1 and 2.7 degrees, with unity gain near
18 MHz; at the bottom of band 0 every loop there has at least 71 degrees. The ``cm_kick``
bench (a 50 mV, 10 ns supply kick at 1 us, top of band 3) shows that these loops are
stable but little damped: 135 mV peak to peak of bp common mode in the first 0.5 us after
the kick and 0.031 mV of lp common mode 2.5 us later, against 1 mV. A copy of its deck
that also wrote the waveforms, run on the working tree before commit 5921d18 with the
same circuits, showed a ringing near 15 MHz that falls by about two each 0.25 us and
nothing before the kick. At ``ff_hot_low_supply``, ``ff_hot_passives_high`` and
``ss_hot`` the same bench leaves less than 0.1 uV. The cause is the coupling of the bp and lp common
modes through the gm3 and gm4 tails, which sit near triode at 1.62 V and -40 C at the
top current, the largest of any corner because the low poly raises the DAC reference. The
leads from bp and lp to gm4's and gm3's tail lines hold the loops; the margin is listed
under ``crossing_stability`` in ``signoff/pending``, and the failure log (Common-mode loops
with the output buffer on sum) gives the attempts.

Passband at the crossings
-------------------------

``make crossings_passband`` runs the ``passband`` bench, which picks each code by the
calibration's phase criterion from .ac, with the notch at 16, 20 and 24 MHz at the ten
crossings that are not sign-off corners, and judges ``crossing_passband_5mhz`` and
``crossing_passband_60mhz`` (-2.0 to +0.5 dB, in ``benches/crossings.toml``). The run
below was made on the working tree of 80294c4 with the buffer biased from the threshold
reference and the 4.5 kOhm sum load, the circuits of the commit that followed, five
processes at a time; each run took 1.0 to 7.4 minutes. Where a tone lies outside the
corner's range, the bench takes the end code and the gains are those of that code.
Gains at 5 MHz and at 60 MHz, in dB:

.. list-table::
   :header-rows: 1

   * - Transistors
     - Supply, V
     - Temperature, C
     - Notch at 16 MHz
     - Notch at 20 MHz
     - Notch at 24 MHz
   * - tt
     - 1.62
     - -40
     - -1.53 / -0.85
     - -1.33 / -0.94
     - -1.23 / -1.15
   * - tt
     - 1.98
     - -40
     - -0.65 / +0.09
     - -0.48 / -0.13
     - -0.38 / -0.41
   * - tt
     - 1.62
     - 85
     - -1.26 / -0.35
     - -1.18 / -0.61
     - -1.17 / -0.71
   * - tt
     - 1.98
     - 85
     - -0.68 / +0.18
     - -0.53 / +0.04
     - -0.53 / -0.30
   * - ss
     - 1.98
     - -40
     - -0.69 / +0.02
     - -0.50 / -0.20
     - -0.40 / -0.48
   * - ss
     - 1.62
     - 85
     - -1.26 / -0.51
     - -1.20 / -0.68
     - -1.20 / -0.68
   * - ss
     - 1.98
     - 85
     - -0.58 / +0.31
     - -0.51 / -0.02
     - -0.51 / -0.02
   * - ff
     - 1.62
     - -40
     - -1.41 / -0.77
     - -1.33 / -0.95
     - -1.22 / -1.06
   * - ff
     - 1.98
     - -40
     - -0.55 / -0.14
     - -0.55 / -0.17
     - -0.46 / -0.43
   * - ff
     - 1.62
     - 85
     - -1.55 / -0.68
     - -1.40 / -0.79
     - -1.39 / -1.08

Every case lies within the rows, from -1.55 dB (5 MHz, ff, 1.62 V, 85 C, notch at
16 MHz) to +0.31 dB (60 MHz, ss, 1.98 V, 85 C, notch at 16 MHz). The same target on
7c817e5, with the buffer biased from the beta multiplier and the 4.7 kOhm load, gave
+0.80 and +0.64 dB at 60 MHz at ss and tt, 1.98 V, 85 C with the notch at 16 MHz, the
two misses, and -1.26 to +0.49 dB in the other 28 cases (failure log, Passband at the
hot, high-supply crossings). The buffer loads the sum node, so the ``stability``
bench was run again with the new bias at the two crossings where the buffer's current
rose most, ``tt_cold_high_supply`` and ``ss_cold_high_supply``: 59.2 and 60.5 degrees,
both on the sum loop (58.4 and 59.6 before).

Crossings at 835e509
--------------------

The run ``crossings-835e509`` was made on commit 835e509 with
``make crossings CROSSING_OUT=...``, two processes at a time. It took 54 CPU-minutes
(user and system) and 32 minutes. ``bp_load`` (20 minutes over the four corners),
``tuning`` and ``stability`` took most of it, and ``tuning`` alone took 10.7 minutes at
``ss_cold_passives_low``.

These figures come from an earlier design, before the DAC's law of eighths, the damping
leads and the drawn core, and some are false of the present one. At
``ff_hot_low_supply`` the range now ends at 23.30 MHz, not 24.92: a calibration to 24 MHz
misses 0.5% and the depth at 20 MHz misses 35 dB (Supply and temperature crossings). At
``ss_cold_passives_low`` the bp and lp common-mode loops of the drawn core have 2.7 and
2.1 degrees at the top code, and before the present leads they oscillated there (Loop
stability at the crossings). The other block benches have not been run again at the
crossings.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row (figure)
     - Limit
     - ``ff_hot_low_supply``
     - ``ff_hot_passives_high``
     - ``ss_cold_passives_low``
     - ``ss_hot``
   * - ``stability``
     - ``loop_stability`` (``phase_margin_deg``)
     - at least 45 deg
     - 78.02, met
     - 80.31, met
     - 13.32, **missed**
     - 64.62, met
   * - ``startup``
     - ``bias_startup`` (``settle_us``)
     - at most 5 us
     - 2.47, met
     - 3.80, met
     - 2.30, met
     - 3.71, met
   * - ``gm_tuned``
     - ``gm_tuned_headroom`` (``headroom_mv``)
     - at least 50 mV
     - 7.10, **missed**
     - 11.88, **missed**
     - -3.64, **missed**
     - 32.49, **missed**
   * - ``gm_tuned``
     - ``gm_tuned_hd3`` (``hd3_dbc``)
     - at most -50 dBc
     - -50.31, met
     - -53.23, met
     - -52.38, met
     - -51.28, met
   * - ``gm_tuned``
     - ``gm_tuned_compression`` (``compression_pct``)
     - at least -0.05, at most 0.05 %
     - -0.0729, **missed**
     - -0.0376, met
     - -0.062, **missed**
     - -0.0663, **missed**
   * - ``gm_tuned``
     - ``gm_tuned_gm_go`` (``gm_go_db``)
     - at least 62 dB
     - 41.25, **missed**
     - 37.32, **missed**
     - 46.87, **missed**
     - 42.09, **missed**
   * - ``biquad``
     - ``biquad_alpha_low`` (``alpha_pct_low``)
     - at most 0.4 %
     - 3.15, **missed**
     - 2.58, **missed**
     - 2.50, **missed**
     - 1.70, **missed**
   * - ``biquad``
     - ``biquad_alpha_high`` (``alpha_pct_high``)
     - at most 0.4 %
     - 3.39, **missed**
     - 7.83, **missed**
     - 1.75, **missed**
     - 4.14, **missed**
   * - ``buffer``
     - ``buffer_headroom`` (``headroom_mv``)
     - at least 50 mV
     - 285.9, met
     - 268.8, met
     - 172.3, met
     - 368.7, met
   * - ``dac``
     - ``dac_monotonic`` (``dac_monotonic``)
     - at least 1
     - 1.00, met
     - 1.00, met
     - 1.00, met
     - 1.00, met
   * - ``dac_step``
     - ``dac_settle`` (``dac_settle_ns``)
     - at most 150 ns
     - 206.7, **missed**
     - 141.6, met
     - 75.02, met
     - 160.9, **missed**
   * - ``mux``
     - ``mux_isolation_tone`` (``isolation_tone_60mhz_db``)
     - at least 60 dB
     - 138.7, met
     - 141.1, met
     - 187.1, met
     - 143.5, met
   * - ``mux``
     - ``mux_isolation_signal`` (``isolation_signal_60mhz_db``)
     - at least 60 dB
     - 138.1, met
     - 140.8, met
     - 157.7, met
     - 125.4, met
   * - ``bp_load``
     - ``bp_load_change`` (``bp_load_change_ff``)
     - at least -1.2, at most 1.2 fF
     - -0.273, met
     - -0.381, met
     - -0.128, met
     - -0.361, met
   * - ``tuning``
     - ``tuning_low`` (``tuning_low_mhz``)
     - at most 14.8 MHz
     - 11.32, met
     - 10.46, met
     - 16.50, **missed**
     - 8.40, met
   * - ``tuning``
     - ``tuning_high`` (``tuning_high_mhz``)
     - at least 25.8 MHz
     - 24.92, **missed**
     - 20.87, **missed**
     - 41.15, met
     - 18.73, **missed**
   * - ``tuning``
     - ``tuning_overlap`` (``tuning_overlap_pct``)
     - at least 15 %
     - 25.11, met
     - 9.25, **missed**
     - 41.27, met
     - 22.87, met
   * - ``tuning``
     - ``tuning_step`` (``tuning_code_step_pct``)
     - at most 0.7 %
     - 1.50, **missed**
     - 0.99, **missed**
     - 1.41, **missed**
     - 1.41, **missed**

Seven rows hold at every crossing: ``bias_startup``, ``gm_tuned_hd3``,
``buffer_headroom``, ``dac_monotonic``, the two mux isolation rows and
``bp_load_change``. The misses are described below by block.

Tuning range
   The range misses 16 to 24 MHz at three crossings. It is 8.40 to 18.73 MHz at
   ``ss_hot``, 10.47 to 20.87 MHz at ``ff_hot_passives_high`` and 16.50 to 41.15 MHz at
   ``ss_cold_passives_low``, so a calibration clips at code 255 above 18.7 and 20.9 MHz
   at the first two and at code 0 below 16.5 MHz at the third. At
   ``ff_hot_low_supply`` (11.32 to 24.92 MHz) only the margin above 24 MHz is short. The
   likely cause is the reference of the tuned current, a threshold over a poly
   resistor, whose top-code output spans 21.9 uA (``ff_hot_low_supply``) to 65.7 uA
   (``ss_cold_passives_low``). That current follows 1/R while the integrators follow the MIM corner, so w0 takes the
   whole 1/(R C) spread of the passives. The threshold term, which offsets slow
   transistors where they meet high passives, adds to that spread where they meet low
   passives, and at ``ss_hot`` the threshold falls while the poly resistance rises. w0 at
   code 0 moves by 1.96:1 across the crossings, and each end needs its margin
   (14.8 to 25.8 MHz, 1.74:1), so about 3.4:1 of code span would be needed against the
   2.0 to 2.5:1 that each crossing has.

Band overlap and step
   ``tuning_overlap`` is 9.2% at ``ff_hot_passives_high`` (band 2 ends at 17.98 MHz and
   band 3 starts at 16.46 MHz). ``tuning_step`` is 0.99 to 1.50% a whole code at every
   crossing against 0.7%. At ``ss_cold_passives_low`` the half step on code 63 lowers w0
   by 3.1%, 3.6% and 4.0% at the top of bands 0, 2 and 3 (``tuning_monotonic`` is 0),
   although the DAC's own output still rises there. Of the 28 operating points of that
   run, 22 fell back to ngspice's transient solution, as at ``ss_cold``. In each of the three
   cases the point at code 63 found its DC solution and the point with the half step fell
   back, while at the top of band 1, where both found it, w0 rises. The drop is therefore
   more likely an effect of the fallback than of the circuit, and the tuning figures at
   that corner are uncertain by about 4%.

Loop stability
   The least phase margin is 13.3 degrees at ``ss_cold_passives_low``, in the lp
   common-mode loop at the top code. The bp common-mode loop at the top code has 35.4
   degrees there, and every loop has at least 58 degrees at the bottom code. The other
   crossings hold 64.6 to 80.3 degrees. The cause is likely the coupling of the bp and
   lp common modes through the gm3 and gm4 tails that already limits the margin at
   ``ss_cold``, made worse by the largest top-code current of the four crossings and by
   the tuned cells' lost headroom. It has not been traced further. Every operating point
   of that ``stability`` run fell back to the transient solution as well.

Tuned cell
   ``gm_tuned_headroom`` is missed at every crossing: -3.6 mV at the top code at
   ``ss_cold_passives_low``, 7.1 mV at the bottom code at ``ff_hot_low_supply``, and
   11.9 mV and 32.5 mV at the top code at ``ff_hot_passives_high`` and ``ss_hot``.
   ``gm_tuned_gm_go`` (37.3 to 46.9 dB) and ``gm_tuned_compression`` (-0.073% at
   ``ff_hot_low_supply``) are missed as at the sign-off corners.

Biquad
   Net alpha is 1.70 to 3.15% at the bottom of the bands and 1.75 to 7.83% at the top,
   against 0.4%. The worst is 7.83% at the top of band 0 at ``ff_hot_passives_high``.
   Both rows are missed at the sign-off corners as well.

DAC settling
   A DAC step settles to 0.1% in 206.7 ns at ``ff_hot_low_supply`` and 160.9 ns at
   ``ss_hot``, against the 150 ns of the FSM's six-cycle wait. Settling time times the
   unit current is nearly constant (51 to 58 ns uA at the four crossings), so the
   settling follows the unit current that the reference sets. It is smallest at
   ``ff_hot_low_supply`` (0.25 uA a unit) and largest at ``ss_cold_passives_low``
   (0.74 uA).

Range-end mismatch
------------------

The run was made on commit 5e13bee with ``make range_end_mismatch CORES=7``, up to
seven calibrations side by side, with the FSM's mean in the log of the DAC current.
Each calibration took 285 cycles. The code is given as band and in-band code. Figures in
bold are beyond the limit of their row: at least 35 dB of depth and of rejection and at
most 0.5% of notch error. signoff judges the samples by ``notch_depth_mismatch`` alone.
The error and rejection of a sample are compared here with the limits of
``notch_frequency`` and ``function``, whose rows carry no samples.

.. list-table::
   :header-rows: 1

   * - Case
     - Run
     - Code
     - Half step
     - Error, %
     - Depth, dB
     - Rejection, dB
   * - ``ss_cold``, 24 MHz
     - nominal
     - 3/47
     - 1
     - 0.43
     - 39.8
     - **34.6**
   * - ``ss_cold``, 24 MHz
     - sample 1
     - 3/45
     - 1
     - **0.70**
     - **34.9**
     - **31.6**
   * - ``ss_cold``, 24 MHz
     - sample 2
     - 3/43
     - 1
     - 0.26
     - 36.0
     - 36.8
   * - ``ss_cold``, 24 MHz
     - sample 3
     - 3/45
     - 1
     - **0.76**
     - **34.6**
     - **32.3**
   * - ``ss_cold``, 24 MHz
     - sample 4
     - 3/46
     - 0
     - 0.43
     - **34.1**
     - 35.7
   * - ``ff_hot``, 16 MHz
     - nominal
     - 1/17
     - 0
     - 0.12
     - 38.6
     - 36.9
   * - ``ff_hot``, 16 MHz
     - sample 1
     - 0/37
     - 1
     - 0.25
     - 41.6
     - 43.8
   * - ``ff_hot``, 16 MHz
     - sample 2
     - 0/36
     - 0
     - 0.08
     - 47.0
     - 38.6
   * - ``ff_hot``, 16 MHz
     - sample 3
     - 1/12
     - 1
     - 0.03
     - **33.1**
     - **32.4**
   * - ``ff_hot``, 16 MHz
     - sample 4
     - 1/17
     - 1
     - 0.17
     - 40.3
     - 35.8

Neither end clips. At ``ff_hot`` and 16 MHz the tone lies in the overlap of bands 0 and
1, and the samples keep either band, each within 0.25% of the tone. At ``ss_cold`` and
24 MHz the error exceeds 0.5% in two of the four samples and the depth or the rejection
misses 35 dB in three. At ``ss_cold`` the ``.ac`` and the interferer transient after the
calibration start from ngspice's transient operating point, which leaves the plates of
the open band groups at about 0.47 V, where the calibration transient and the silicon
keep them near 0 V. In band 3 that reads the notch about 0.29% high (failure log,
Operating point at ss_cold), so the ``ss_cold`` errors, depths and rejections here
include that offset. The earlier run of this case on commit 835e509 had errors up to
0.68% and five of eight samples below 35 dB of depth.

Not run
-------

- ``response`` and ``decision_noise`` at the crossings, and ``calibrate`` other than the
  four calibrations of the present design named above. They are whole-circuit or noise
  runs, not a block's shortest bench, so the function rows at most crossings are not
  measured. The tuning ranges above show where a calibration must clip.
- The sign-off corners at 835e509. Where a row is said in that section to be missed at the
  sign-off corners as well, that rests on ``signoff/pending``, whose figures come from an earlier
  tree.
- Mismatch at the crossings, including ``dac_monotonic_mismatch``, which
  ``--samples 0`` leaves out.
- Crossings that move two axes of a sign-off corner (for example ff at 1.62 V with high
  passives, or ss at the hot end with low passives).
- The other two range ends under mismatch (16 MHz at ``ss_cold``, 24 MHz at
  ``ff_hot``), and more than four samples.
