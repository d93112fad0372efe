Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
requirements and the plan. Each finding below was worked as a concrete failing case, and
the plan was changed before design. The last column names the bench, test or run in this
project that covers the case. Where that cover comes with a later part, the table says so
and the case stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A regular pfet_01v8 pair at the 0.5 V core common mode needs its source at 1.74 V or
       more with 100 mV of signal (a threshold of about 1.2 V in magnitude at ss_cold), above a 1.62 V supply. The
       same holds for the summer, the limiters' inputs, the CM sense pairs and the followers.
     - serious
     - Every pair fed from a 0.5 V node, and every follower, is pfet_01v8_lvt. One tail
       device, with no cascode or switch in the tail stack, and degeneration between split
       tails.
     - ``headroom_mv`` of the ``gm_tuned`` and ``buffer`` block benches (rows
       ``gm_tuned_headroom`` and ``buffer_headroom``), at every corner including ss_cold at
       1.62 V; every locked row runs at ss_cold.
   * - R2
     - A cascode pole at 0.8 to 2 GHz gives 10 to 25 mrad of excess phase per integrator at
       20 MHz, so alpha is 2 to 5% and the depth 26 to 32 dB with the frequency exact. The
       calibration cannot see it.
     - serious
     - Net alpha from node loss and excess phase held at 0.4% at both code ends and every
       corner, with a lead resistor in series with each MIM half.
     - ``biquad`` block bench, ``alpha_code0_pct`` and ``alpha_code255_pct`` at every corner
       (project rows); the ``notch_depth`` rows.
   * - R3
     - The 400 mVpp tone put 189 mV peak on vi, bp and lp, so the search locked the
       large-signal w0, 1.9 to 2.7% away from the small-signal notch.
     - serious
     - The tone is attenuated 16 dB on chip; gm_tuned at -50 dBc at 100 mV peak.
     - ``gm_tuned`` block bench, ``compression_pct`` (gm at the calibration amplitude against
       small-signal gm); the ``notch_frequency`` rows.
   * - R4
     - The first DAC law could not give both a 0.40% step and a 2.56 span, and the floor
       bias of a binary search left the error up to 0.52%.
     - serious
     - A near-linear law from cascaded binary-weighted stages (three in the build, because
       the degenerated cells give gm as about the 0.35 power of their tail current), and a
       half step carrying the lowest bit of the kept value.
     - ``dac`` block bench (``dac_monotonic``); ``tuning`` bench (``tuning_low``,
       ``tuning_high``, ``tuning_step``, from .ac of the whole analog part); the
       ``notch_frequency`` rows at 16, 20 and 24 MHz. The crossing runs outside CI are not
       run yet and are listed in ``signoff/pending``.
   * - R4a
     - With a segmented law, averaging two codes across a segment boundary errs by a tenth
       of the limiter offset, and mirror mismatch opens gaps there.
     - minor
     - The law of eighths is segmented again, so the FSM averages the two searches in the
       log of the DAC current, which a segment boundary between them does not bend.
     - ``dac`` block bench; the 1.5% tone steps under 3-sigma offsets in ``fsm_bench``
       (row ``logic_bench``).
   * - R5
     - A limiter tap switched in only while calibrating moves about 8 to 10 fF per side off
       bp afterwards, raising w0 by 0.20 to 0.25%.
     - serious
     - Always-on lvt source-follower taps on vi and bp, AC coupled into the swap.
     - ``bp_load`` bench (row ``bp_load_change``, at most 1.2 fF): the load of the limiter
       path on bp in transient at the calibration amplitude, limiters on and off. The
       ``calibrate`` bench measures the notch after the limiters are switched off.
   * - R6
     - A cal_start inside the bias settling time decides the MSBs on a partial bias, and a
       cal_start held high through reset looks like a new edge.
     - serious
     - A 256-cycle hold-off from enable, an early request latched, and an edge detector
       that starts from 1.
     - The Icarus self-check ``tests/rtl/hopin_fsm_tb.sv`` (early request, held through
       reset, twice, during a calibration, no tone), run by ``make test``, and the same
       cases around the real-number model in ``fsm_bench`` (row ``logic_bench``, listed
       for one miss at q = 0, every one of these cases passing), and the reset test
       ``fsm_reset`` (row ``logic_reset``, met).
   * - R7
     - The HD3 budget credited the loop with 12 dB on the tuned cells, but gm1 and gm4 reach
       the output only about 3 dB down, giving -38.8 dBc.
     - serious
     - gm_tuned at -50 dBc at 100 mV peak, about -45 dBc in all.
     - ``hd3`` row (``response`` bench); ``gm_tuned`` block bench ``hd3_dbc``.
   * - R8
     - The floating MIM adds no CM capacitance, so each CMFB loop sees a 15 to 30 MHz pole at
       its shared gate line and a phase margin near zero.
     - minor
     - The CMFB controls a fraction of the load current.
     - ``loop_stability`` row (``stability`` bench, every CMFB loop at both code ends).
   * - R9
     - Seventeen whole-circuit calibrations of 6 to 10 minutes each overrun a 30-minute CI
       on 8 cores.
     - minor
     - At most 8 minutes for one calibration, CI at most 40 minutes.
     - The CI time and one calibration's time in the README, from the runs named there.
   * - R10
     - The 60 MHz passband counted one pole where the sum node and the follower give two,
       and the depth was quoted at e = 0.4% instead of 0.5%.
     - minor
     - Budgets corrected.
     - ``passband_5mhz`` and ``passband_60mhz`` rows (``response`` bench).

Second review
-------------

A second reading of the plan found four more cases. Each was checked with the shortest
simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Circuit noise in the phase decisions is not budgeted. With 150 uV on bp against a
       31.5 mV tone, a crossing jitters by about 0.24% of w0, and four votes on 1.6 tone
       periods average almost nothing.
     - serious
     - Not fixed. The case holds: ``decision_noise`` gives 0.50% (ss_cold) to 0.72%
       (ff_hot) of frequency error for one search after the vote at 16 MHz, and about
       0.35 to 0.51% after averaging A and B. Voting over many more tone periods does not
       fit in 300 cycles, so a quieter limiter front end or a larger tone is needed.
     - ``decision_noise`` row (project), listed in ``signoff/pending``.
   * - S2
     - Limiter offsets of 2 mV on a 31.5 mV tone skew a search by 6%, beyond the 4% range
       margin, so one search clips at an end code and the mean lands 1.1% off.
     - serious
     - The limiters are coupled after their first stage, and the offset at the limiter
       input is 0.32 and 0.46 mV one sigma, 1.7% of w0 a search one sigma and 3.1% at most
       in 8 samples, with at most 0.037% left in the mean of the two orientations
       (``path_mismatch`` bench, tt, 20 MHz, schematic). The mismatch calibrations at 24 MHz
       at ss_cold and 16 MHz at ff_hot were run once on the earlier limiter
       (``doc/crossings.rst``).
     - ``path_mismatch`` bench, run outside CI; ``make range_end_mismatch``, listed in
       ``signoff/pending``.
   * - S3
     - Depth, passband and HD3 are required on the extracted core but held only on the
       schematic.
     - serious
     - The core is drawn by ``layout/biquad.py``. Every bench of the models configuration
       that instantiates the biquad simulates Magic's extraction of it, with the parallel
       fingers of each device folded into one instance (``make extracted``). The bias
       cell, the DAC and the blocks around the core stay schematics.
     - ``calibrate`` and ``response`` benches on the extracted core, in the CI run named
       in the README.
   * - S4
     - A -50 dBc cell compresses gm by about 0.95% under the 200 mVpp interferer, so w0
       falls after calibration and the rejection drops below 35 dB.
     - serious
     - Not fixed. The case holds: at tt and 20 MHz the calibrated notch is 36.7 dB deep in
       .ac but rejects the live 200 mVpp interferer by only 34.3 dB in transient at the
       same code (CI run of the ``calibrate`` bench, schematic). gm_tuned compresses by
       0.064% at the calibration amplitude alone. A more linear cell costs tuning span and
       power, so this waits for the next round of the core. Its current state is given
       under case C1.
     - ``calibrate`` bench: ``rejection_db`` is measured in transient with the live
       200 mVpp interferer and set against ``depth_db`` from .ac at the same code
       (``function`` rows, listed); ``gm_tuned`` bench ``compression_pct``.

Review of the first cut
-----------------------

The first whole circuit was read as a design review, with its netlists, its failure log,
its pending list and the figures of its clean-clone CI run. Each case below is one that
the first cut fails, with figures from that run or from the bench named beside them, all
on the schematic. Each fix went into the plan, and the Fix column says where the circuit
stands.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A 200 mVpp interferer at the notch puts 100 mV peak on bp and lp, and the -50 dBc
       cells compress gm by about 1%, so w0 moves off the interferer. At tt and 20 MHz the
       live rejection is 34.3 dB against 36.7 dB from .ac at the same code. At 16 MHz,
       where the tuned cells run at their lowest overdrive, 7 to 10 dB are lost (a live
       rejection of 29.1 dB against 36.2 dB from .ac at tt, and 29.9 dB against 39.4 dB at
       ss_cold). The cell linearity was set for the HD3 row and the tone, not for the
       interferer.
     - serious
     - The interferer may move w0 by at most 0.25% and alpha by at most 0.5%, through node
       scaling of bp and lp with gm1 and gmf of like compression, more linear cells, or
       both, paid for in the noise budget. gm3 and gm4, which alone set w0, have twice the
       degeneration and five units. The bands now keep the tail current within the DAC's
       span of 3.5:1, so the loss at 16 MHz is 1.2 to 3.9 dB (clean-clone CI run on
       fd9afc8, schematic) against 7 to 10 dB before. At 20 MHz it is 2.8 to 16.6 dB, the
       most at ss_cold, where the calibration lands closest to the small-signal notch (54.0
       dB from .ac, 37.4 dB live). The core budget table (``doc/budget.rst``, tt,
       schematic) shows that the interferer still moves w0 by 0.44% at 20 MHz, because gm3
       and gm4 compress by 0.33 and 0.40% at the node swings, and that neither node scaling
       nor a more linear gm3 and gm4 closes the noise and power budgets as the cells are
       now. A more linear gm3 and gm4 (three times the degeneration, six units) cut the
       loss to under 1 dB but raised net alpha at tt (failure log). On the drawn core, with
       the band decided at DAC code 6, the live rejection at 20 MHz is 38.5 dB at tt, 36.3
       dB at ff_hot and 45.8 dB at ss_cold, against 42.3, 37.3 and 41.6 dB from .ac (CI run
       named in the README), so the function row is met at every corner. At 16 MHz the loss
       is 7.3 dB at tt and 2.4 dB at ff_hot, ss_cold rejects 1.5 dB more than its .ac depth,
       and ff_hot keeps 33.1 dB there (listed as ``rejection_tone_ends``); the 0.25% bound
       on w0 is not shown.
     - ``calibrate`` bench, ``rejection_db`` in transient with the 200 mVpp interferer alone
       at the tone against ``depth_db`` from .ac at the same code (rows
       ``function_typical`` and ``function``, met); a passband signal beside it lowers the
       rejection (README); the core budget table, made by ``make budget``.
   * - C2
     - Net alpha is 1.4% at code 0 and 2.6% at code 255 at tt, and 10.6% at code 255 at
       ff_hot. The lead resistors sit on the 0.2 pF floating share only, and a fixed
       resistor's lead grows with w0 while the cascode's lag stays about constant.
     - serious
     - A lead on every integrating capacitor, grounded shares included, that tracks 1/gm
       (case D3). Built on the fixed grounded MIMs, whose leads are PMOS devices of the
       tails' length in triode on itune; the floating shares keep fixed leads and the band
       groups their switches. Net alpha at the band ends is within about -1.7 to +1.6%
       (README), against the rows' 0.4%. The case holds.
     - ``biquad`` block bench, net alpha at both ends of every band at every corner (rows
       ``biquad_alpha_low`` and ``biquad_alpha_high``, listed in ``signoff/pending``); the
       ``notch_depth`` rows (met); the drawn core's row ``alpha_range_ends`` in
       ``signoff/biquad.toml`` (listed).
   * - C3
     - gm follows the 0.35 power of the tail current, so the tune current spans 6.7:1. The
       top code loses its cascode headroom at ff_hot (-5.9 mV), the power reaches 6.17 mW
       at 24 MHz, and at ss_cold code 255 stops at 23.1 MHz, so a 24 MHz calibration clips
       and errs by 3.6% (``tuning`` and ``calibrate`` benches).
     - serious
     - Four bands of switched grounded MIM at bp and lp on ``code[7:6]``, chosen on paper
       over bands of switched units (failure log, Bands of switched capacitance in place of
       switched units), and a 6-bit DAC on ``code[5:0]`` whose current spans 3.5:1, piecewise
       linear in eighths so that the step of w0 per code stays nearly constant.
       No calibration at 16, 20 or 24 MHz clips at any corner, and the tuning range keeps
       7.5% beyond both ends of the tone range at the three sign-off corners, but not at
       three of the four crossing corners (``doc/crossings.rst``). The top DAC code keeps
       less than 50 mV of headroom at ss_cold (listed).
     - ``tuning`` bench rows ``tuning_low``, ``tuning_high`` and ``tuning_overlap`` (met)
       and ``tuning_step`` (listed), at every corner; the ``notch_frequency`` rows (met);
       the ``gm_tuned_headroom`` row (listed); the crossing runs of ``make crossings``,
       recorded in ``doc/crossings.rst``.
   * - C4
     - DAC units of minimum size at tens of nA match to about 18% (one sigma), so the DAC
       is not monotonic under mismatch, and its bench overran 30 minutes at ss_cold and
       ff_hot.
     - serious
     - Cells of 4 um2 (W 0.5 um, L 8 um), about 1.7% a cell at one sigma, 137 base cells
       and slope groups for the law of eighths, each cell cascoded from a bias of its own.
       The ``dac`` bench runs in a few minutes at every corner. Done.
     - ``dac`` bench: ``dac_monotonic`` at every corner and ``dac_monotonic_mismatch`` over
       the 8 samples of the mismatch run (both met); ``dac_step`` bench, ``dac_settle``
       (met at 126 ns once 0.3 pF was placed at itune, then missed at 383 ns with the lp
       damping capacitors, listed); the planted fault ``dac_steer_swapped``, caught
       by ``dac_monotonic``.
   * - C5
     - The bp and lp CM loops are coupled through the gm3 and gm4 tails. The phase margin
       is 38.7 degrees at ss_cold at the top code, and ngspice falls back to a transient
       operating point there (``stability`` bench).
     - serious
     - Two MIMs of about 0.1 pF from lpp and lpn to a tail line of gm3's own, joined to
       itune through about 20 kOhm, feed the lp common mode to gm3's tails as a local lead
       (failure log, lp common-mode loop at ss_cold). The least margin at ss_cold is now
       59.2 degrees (extracted core in the whole analog part, ``stability`` bench, CI run
       named in the README); at ss with low passives it is 2.1 degrees (``doc/crossings.rst``). The coupling itself is through the
       tails' output conductance at 0.15 V of V_DS, and the DC operating point at ss_cold
       is still found only by ngspice's transient fallback after three recorded attempts
       (failure log, Operating point at ss_cold, three attempts). The damping capacitors
       slow the itune node after a DAC step. The case holds for the operating point.
     - ``loop_stability`` row (``stability`` bench, every CM and replica loop at the top of
       band 3 and the bottom of band 0); ``dac_settle`` row (``dac_step`` bench), listed.
   * - C6
     - pd decisions jitter by 107 to 155 ps from bp and limiter noise, 0.5 to 0.72% of w0
       for one search after the four-sample vote (``decision_noise`` bench, an estimate
       from .noise). The plan budgeted no decision noise.
     - serious
     - The limiter front end is coupled after its first stage with an 8 MHz corner, which
       blocks its slow noise and offset (failure log, Coupling corner at 8 MHz). One
       decision now errs by 0.37 to 0.45% rms (schematic), and the biquad's own noise at
       bp makes about two thirds of it, so the rest needs the late decisions to average pd
       over about 80 to 100 samples, which the logic does not do yet. The case holds.
     - ``decision_noise`` row (``decision_noise`` bench), listed in ``signoff/pending``.
   * - C7
     - The stability and gm_tuned benches use tune currents typed in from the DAC bench's
       results, so a change of the DAC leaves them stale.
     - minor
     - Each bench takes its bias from the DAC and bias cells at the code in question. Done
       for the stability, biquad, ``gm_tuned`` and ``decision_noise`` benches
       (``hopin/tune.py`` builds the bias cell and DAC for the ``stability`` bench). The
       ``bp_load`` bench still feeds the taps and limiters from an ideal 10 uA reference.
     - The benches themselves. No row compares their tune currents with the ``dac`` bench.
   * - C8
     - One calibrate run takes about 20 CPU-minutes and the clean-clone CI about 80 minutes
       on 8 cores. On a 2-core machine the same CI would overrun its 120-minute limit.
     - serious
     - A calibrate run of at most 6 CPU-minutes, every bench's CPU counted, and ``.ci/run``
       at most 180 CPU-minutes (case D5). The ``calibrate`` bench runs the calibration as
       one transient that stops when cal_done rises, and then the 200 mVpp interferer and
       the idle part as a second transient of the analog part at the kept code. Both
       transients use KLU. The 40 MHz clock pin is driven by a sine, because it feeds only
       the FSM's receiver in d_cosim and a pulse source's breakpoints cost half the run.
       The ``bp_load`` bench runs at a 50 ps step limit with KLU. The drawn core is
       simulated from its extraction with parallel fingers folded and couplings under
       0.1 fF moved to ground. The case still holds in part: on the drawn core the whole of
       ``.ci/run`` stays under 180 CPU-minutes on some hosts and not on others, and the
       longest calibrate run takes more than 6 minutes.
     - The CPU figures in the README, from the clean-clone CI run named there. The run
       on 9ad3c62, on the schematic, took 156.9 CPU-minutes; the runs on e20625d and
       b93a1fd, on the drawn core, took 232 and 265.9 CPU-minutes, with calibrate runs of
       up to 12.2 minutes, and the one on 8401484 172.6 CPU-minutes with calibrate runs of
       up to 6.4 minutes (listed as ``ci_cpu`` and ``calibrate_cpu``).
   * - C9
     - The passband is -2.26 dB at 5 MHz and -2.06 dB at 60 MHz at ss_cold. The summer
       gain is gmf times a poly load, and gmf at a fixed bias does not follow 1/R.
     - serious
     - gmf is made to follow 1/R of the load's own poly, or the load is made a
       transconductor of the summer's kind. The sum load was raised by 7% to centre the
       gain over the corners, which meets the 5 MHz row at every corner. A resistor-loaded
       summer met both rows at ss_cold but cost 5 to 6 dB of notch depth and was not taken
       (failure log). The drawn core gives about 0.3 dB less at 5 MHz, so the sum load was
       lengthened from 30 to 30.5 um, which holds the 5 MHz row at ss_cold at -1.97 dB on
       the extracted core. The case holds at 60 MHz at ss_cold.
     - ``passband_5mhz`` (met) and ``passband_60mhz`` (listed) rows, ``response`` bench, at
       every corner.
   * - C10
     - The output noise is 421 uV at tt and 453 uV at ff_hot. The summer and its loads make
       most of it, white over the whole 60 MHz band.
     - serious
     - A quieter summer first, because node scaling for C1 would raise the loop's share
       (case D1). The core budget table puts about 80% of the noise power in the NMOS loads
       and common-mode devices of the gm cells. A resistor-loaded summer gave 378 uV at tt
       but cost notch depth (failure log). The case holds.
     - ``output_noise`` row (``response`` bench), listed in ``signoff/pending``; the core
       budget table.
   * - C11
     - The calibration lands below the code at which bp's phase crosses zero, by a bias
       common to both searches, so the swap does not remove it. At tt the error grew with
       the tone (0.16% at 16 MHz, 0.39% at 20 MHz, 0.58% at 24 MHz), while the
       ``response`` bench's bisected code at 20 MHz gave 0.02%. A longer settling wait and
       a bias shift from the limiters were ruled out, and the kept step moved with the
       time step alone (185 at a tmax of 1 ns, 186 at 2 ns and 191 at 5 ns).
     - serious
     - The cause was found in the disabled gm_tuned units (the q groups switched off).
       Their NMOS-side inner nodes np and nn floated on pA of leakage behind a cascode left
       at the edge of conduction, so .ac and the transient disagreed on bp's phase at 20
       MHz by about 10 mrad, about 0.5% of w0, which the calibration read as a bias. An off
       unit now cuts its NMOS cascodes at their gate line and holds np and nn at vss. A run
       of the biquad alone then gave .ac and transient phases within 0.2 mrad, and at tt
       and 20 MHz the ``calibrate`` bench's ``notch_error_pct`` fell from 0.385% to 0.075%.
     - ``notch_frequency`` rows (``calibrate`` bench) at 16, 20 and 24 MHz at every corner,
       met. Transients at fixed codes around the crossing at tt (outside the benches) show
       a common offset of about 17 ps in the phase path, bp's edge reading early in both
       orientations, which the swap does not remove; its share of the error is about 0.1%
       of w0 against the 0.05% budget.

Review of the revision
----------------------

The plan as revised after the first cut was read once more, looking for budgets that do
not close. Five cases were shown, each by arithmetic on the first cut's own figures, and
the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Node scaling by 1.95 (for 0.25% interferer compression with -50 dBc cells) raises
       the loop's noise at the output from 150 to about 274 uV. That leaves 233 uV for the
       summer and followers against 393 uV measured. At the first cut's noise per
       microamp the summer would need about 3.2 mA more, and no split between scaling and
       cell linearity stays under 5 mW.
     - serious
     - Scaling, cell current per gm and summer current are set together in one budget
       table. The table, ``doc/budget.rst`` (``make budget``, tt, schematic), does not
       close: node scaling to 0.25% of w0 shift gives about 529 uV of noise, and a more
       linear gm3 and gm4 about 472 uV and 5.6 mW at 24 MHz, as the cells are now. The case
       holds.
     - The core budget table (``make budget``); the ``output_noise`` and function rows
       (listed) and the ``power`` row (met).
   * - D2
     - A reference that moves w0 only with RC leaves the whole 1/(RC) spread (0.80 to
       1.29) to the code. That is 2.6:1 of gm and 15:1 of tail current at the measured
       0.35 power, which the tail cannot carry with headroom. A square-law cell that spans
       it leaves 0.1 V of overdrive at code 0 and compresses by 2.5% at a 50 mV swing.
     - serious
     - Of the three answers in C3, a coarse band chosen by the code's top bits is taken,
       with switched capacitance instead of switched units, so Q and the summer's ratio
       stay exact and the tail current spans 3.5:1. The top code keeps less than 50 mV of
       headroom at ss_cold (listed).
     - ``tuning_low``, ``tuning_high``, ``tuning_overlap`` (met) and ``tuning_step``
       (listed) rows at every corner; the ``gm_tuned_headroom`` row (listed).
   * - D3
     - A fixed lead grows 2.6 times over the code range while the cascode lag stays near
       28 mrad. Cancelling at mid code leaves about -1.1% of alpha at code 0 and +1.8% at
       code 255, and a fixed lead holds both ends only if the cascode poles sit near 5 GHz.
     - serious
     - The lead tracks 1/gm, through a triode device biased from the tune current in series
       with each integrating capacitor, with its tracking error held at both code ends.
       Built on the fixed grounded MIMs only (case C2). The case holds.
     - ``biquad_alpha_low`` and ``biquad_alpha_high`` rows (``biquad`` block bench at both
       ends of every band), listed in ``signoff/pending``.
   * - D4
     - Inside 300 cycles, averaging the last three decisions of each search over about 10
       tone periods gains only a factor of 2. About 0.25% rms is left after the mean of A
       and B at ff_hot, while the error budget already sums to 0.48% at the bottom codes.
     - serious
     - Decision noise is an rms term of its own, at most 0.15% after the mean. It is met
       mainly at the source, with a band-limited, quieter limiter front end and a bp tap
       sized for the scaled tone, and the late-decision averaging on top. Not done yet.
       The case holds.
     - ``decision_noise`` row (``decision_noise`` bench), listed in ``signoff/pending``.
   * - D5
     - At the measured 38 CPU-seconds per microsecond, a 12.9 us calibration costs
       8.2 CPU-minutes, so 17 runs take 139 CPU-minutes before any other bench, the
       extracted core or the flow.
     - serious
     - One run at most 6 CPU-minutes, with the hold-off cheap because the limiters are off
       and the tone is deselected, every bench's CPU counted in the README, and .ci/run at
       most 180 CPU-minutes. The ``calibrate`` bench runs as two transients, as given under
       C8.
     - The CPU figures in the README, from the CI run named there.

Review of the band scheme
-------------------------

The bands of switched units that answer D2 change the architecture, so they were read
once more, with the cases worked through a small numerical model of the tuning law and
the search. The plan was changed after each finding. The bands were then built as bands
of switched capacitance at bp and lp rather than of switched units (C3), which removes
E2 and E4 in their first form, and the Fix column says where the circuit stands.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The mean of A and B goes wrong when the two searches end in different bands. At tt
       with the tone at 19.41 MHz and a 1% offset between the searches, A = 125 (band 1)
       and B = 131 (band 2) keep code 128 and the half step, 0.68% low, because band 2's
       code 128 has the frequency of band 1's code 126. At the 3-sigma offset the error
       reaches 1.4%. The tone range is wider than a band, so every corner has a boundary
       inside 16 to 24 MHz.
     - serious
     - The FSM chooses the band once, in both limiter orientations, at DAC code 6, takes
       the lower band where the two disagree, and runs both searches on ``code[5:0]``
       inside it, in 285 cycles. Built.
     - 60 band-boundary cases (three boundaries, five tones, four offsets) and 24 drawn
       tones in the FSM's Icarus self-check (``tests/rtl/hopin_fsm_tb.sv``, ``make test``);
       the ``notch_frequency`` rows (met). Model cases at each boundary, with and without
       3-sigma limiter offsets, in ``fsm_bench`` (all met; the row ``logic_bench`` is listed
       for one miss at q = 0, HOPIN real-number model, Results).
   * - E2
     - Integer unit counts (3, 4, 5 and 7 at the first cut's scale) give band steps of
       1.33, 1.25 and 1.40, so a DAC span of 1.31 leaves a 7.1% gap at one boundary.
       Fractional counts for Q = 4 and for node scaling do not exist in the unit cell.
       Gate loading moves a band ratio by 0.9 to 1.6% between Q settings, and group
       mismatch reaches 0.55% of ratio at 3 sigma.
     - serious
     - The bands switch capacitance, not units, so there are no fractional counts and no
       band ratio that moves with q. The band ratios (about 1.16) are set from the
       ``tuning`` bench, and the overlap from twice one search's 3-sigma offset (row
       ``tuning_overlap``, at least 15%). Group mismatch of the capacitor groups is not
       run.
     - The ``tuning`` bench at the ends and middle carry of every band, at Q = 1 only (rows
       ``tuning_overlap``, met, and ``tuning_step``, listed); the ``dac`` bench.
   * - E3
     - The 4% end margin is smaller than one search's 3-sigma offset (6.7% with the first
       cut's limiters). At ss_cold and 24 MHz one search clips at code 255 and the kept
       value lands 1.2% low.
     - serious
     - Each end keeps one search's 3-sigma offset plus a step, about 7.5%: the rows
       ``tuning_low`` (at most 14.8 MHz at the bottom of band 0) and ``tuning_high`` (at
       least 25.8 MHz at the top of band 3) now hold that margin, and both are met at the
       three corners of the lock. At three of the four crossing corners the range misses
       part of 16 to 24 MHz (``doc/crossings.rst``), so the case holds there.
     - ``tuning_low`` and ``tuning_high`` rows; the crossing runs and the range-end
       mismatch calibrations (``make crossings`` and ``make range_end_mismatch``, recorded
       in ``doc/crossings.rst`` and listed in ``signoff/pending``); the ``notch_frequency``
       rows.
   * - E4
     - Band groups with q groups on top of them double the instance count (about 1,200 MOS
       against 590), and the cost of ngspice follows the instances, so a calibrate run
       would take 5.4 to 8.4 CPU-minutes in the active search alone.
     - serious
     - Units stay grouped by count. The bands add twelve switched capacitor groups and
       twelve switches, not a second set of unit groups, and the CPU figures come from a
       run on the band netlist.
     - The CPU figures in the README, from the CI run named there.
   * - E5
     - Alpha checked only at codes 0 and 255 misses the band ends. Excess phase scales with
       w0, so code 192 (band 3, DAC code 0) carries about 2.2 times the residual of code 0.
     - minor
     - The ``biquad`` bench measures net alpha at both ends of every band. Built.
     - The ``biquad`` block bench, rows ``biquad_alpha_low`` and ``biquad_alpha_high``, at
       every corner, listed in ``signoff/pending``.

Review of the drawn core
------------------------

The drawn design was reviewed once more against its own figures, by a reviewer who read
the cells, the FSM, the main benches and the failure log.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Net alpha rises by 2.5 to 3% over each band, so a tone just above a band switch
       keeps a low DAC code where alpha is large (26.5 dB at ff_hot, band 3, code 3 with
       the half step, before the band trial moved to code 6).
     - serious
     - Net alpha at most 0.4% at every band end in the tuned cell (gm/go at least 62 dB, a
       lead that tracks 1/gm). The lead is built on the fixed grounded MIMs; the rows are
       not met yet.
     - ``biquad_alpha_low`` and ``biquad_alpha_high`` rows, listed in ``signoff/pending``.
       Depth and rejection rows at 16 and 24 MHz are not built yet.
   * - F2
     - The calibrated-frequency rows pass only because a transient has no noise: 0.38 to
       0.45% rms a decision leaves about 0.65% of error at one sigma.
     - serious
     - Decision noise at most 0.15% rms after the mean of A and B, at the source first.
       Not met yet.
     - ``decision_noise`` row, listed in ``signoff/pending``.
   * - F3
     - The overlap row measures a band's top against code 0 of the next band, while the
       FSM switches bands at its band-trial code (6).
     - serious
     - Measure the overlap from the band-trial code of the next band. Not built yet.
     - The ``tuning_overlap`` row still measures from code 0. ``fsm_bench`` calibrates the
       model at each band-trial tone and 3% either side with 3-sigma limiter offsets of both
       signs (met), on its synthetic tuning law only, not on the transistors' law.
   * - F4
     - Every operating point at ss_cold falls back to ngspice's transient solution, and
       some half steps there read as jumps in w0.
     - serious
     - Solve each ss_cold point from nodesets approached from both sides and find the
       cause. Not done yet.
     - ``tuning_step`` at ss_cold, listed in ``signoff/pending``.
   * - F5
     - No bench runs a Q setting other than Q = 1. At q = 00 four more gm2 units load bp
       and the bp common-mode loop drives 21 units.
     - moderate
     - Tuning and stability benches at q = 00 and 11, and a calibration at Q = 0.5 and 4.
       Not built yet on transistors.
     - ``fsm_bench`` calibrates the model at every q setting on its synthetic parameters
       (met without offsets; at q = 00 with 3-sigma limiter offsets the 20 MHz tone
       misses, listed under ``logic_bench``). No transistor bench at q = 00 or 11 yet.

Cases found on the drawn core
-----------------------------

These cases were found in runs of the drawn design after the reviews above, each with its
failing run.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The tuning range misses 16 or 24 MHz at 8 of the 12 supply and temperature
       crossings.
     - serious
     - None: out of reach within four bands of 64 codes (failure log).
     - ``make crossings_range``; ``crossing_range`` in ``signoff/pending``.
   * - G2
     - With the buffer and the drawn core, the sum loop had 42.2 degrees (tt) and bp 37.6
       (ss_cold); bp and lp rang at ss with low passives.
     - serious
     - 3 um sum cmfb pairs; leads on bp and lp through gm4's and gm3's tail lines.
     - ``loop_stability`` row on the extracted core; ``cm_kick`` at the crossings;
       ``crossing_stability`` in ``signoff/pending``.
   * - G3
     - With the notch calibrated to 16 MHz the passband at ss_cold is -2.12 dB at 5 MHz:
       the summer's short tails lose a third of their current at 1.62 V.
     - moderate
     - Every ib_core mirror at L = 1 um, the summer cascode bias redrawn.
     - Rows ``passband_5mhz_tone_ends`` and ``passband_60mhz_tone_ends`` (``passband``
       bench, 16 and 24 MHz).
   * - G4
     - At 1.98 V, 85 C, notch at 16 MHz, the 60 MHz gain reached +0.80 dB: the buffer's
       beta-multiplier bias peaked when hot.
     - moderate
     - Buffer biased from the threshold reference; 4.5 kOhm sum load.
     - ``crossing_passband`` rows (``make crossings_passband``).
   * - G5
     - At ff_hot a calibration may keep the half step 0.22% below 20 MHz, which rejected
       the 200 mVpp interferer by 33.6 dB.
     - serious
     - Grounded leads that track 1/gm of the tails, and a 14th gms unit.
     - ``rejection_bracket`` rows (``bracket`` bench).
