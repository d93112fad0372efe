HOPIN real-number model
=======================

The model stands for the analog part of HOPIN around the calibration FSM, so that the
FSM can run whole calibrations in Icarus in under a second. ``rtl/hopin_fsm.sv`` is
instantiated unchanged and runs on a 40 MHz clock. The biquad, the input mux, the two
limiter paths and the phase detector are SystemVerilog modules on real variables, whose
parameters come from a plain-text file. The model does not replace the transistor
benches: its tuning law is whatever the parameter file gives, and its benches judge the
logic and the calibration scheme against that law.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Module
     - File
     - Content
   * - ``hopin_params``
     - ``model/hopin_params.sv``
     - package: reads the parameter file, and gives w0 at a band and kept value
   * - ``hopin_input``
     - ``model/hopin_input.sv``
     - the mux: the reference tone while ``tone_sel`` is high, else the signal input
       (up to two tones)
   * - ``hopin_biquad``
     - ``model/hopin_biquad.sv``
     - node equations of bp and lp, the sum output, one RK4 step
   * - ``hopin_limiter``
     - ``model/hopin_limiter.sv``
     - one limiter path: sign(v + offset), delayed
   * - ``hopin_phase_detector``
     - ``model/hopin_phase_detector.sv``
     - the D flip-flop, D from limiter A, clock from limiter B
   * - ``hopin_model``
     - ``model/hopin_model.sv``
     - wires the blocks to ``hopin_fsm`` and runs the fixed-step time loop
   * - ``hopin_run``
     - ``model/hopin_run.sv``
     - run top of the ``model`` bench: a calibration, IM3 or the w0 table

Equations
---------

With the kept value s = 2 code[5:0] + half (0 to 127) and the band b = code[7:6]:

.. code-block:: text

    C dbp/dt = gm1 f_q(vi) - gm2 f_q(bp) - gm4 f_w0(lp)
    C dlp/dt = gm3 f_w0(bp)
    sum      = gmf f_sum(vi) - gms f_sum(bp),   gms = gmf (gm2 / gm1) (1 - alpha[b])
    f_c(v)   = v - c v^3

    gm3 = gm4 = 5 gm_w0[s]
    gm1 = gm2 = n gm_q[s],   n = 8, 4, 2, 1 for q = 0, 1, 2, 3
    w0       = 2 pi w0_anchor_hz[b] (gm_w0[s] / gm_w0[anchor])^k
    C        = 5 gm_w0[s] / w0

so that Q = 5 gm_w0[s] / (n gm_q[s]). The exponent k (``w0_exponent``) is a little
under one on the transistors, 0.92 to 0.94 in the ``model`` bench's runs, because the load
on bp and lp grows with the tune current. With k = 1, w0 followed gm_w0 alone and the
model's notch lay 0.6 to 1.5% above the transistors' at the model's codes at tt and ff_hot.
The sum is given in units of gmf into a load of 1/gmf, so the notch's passband gain is
1. alpha is the band's value at its anchor and holds over the whole band.

Limiter A drives the flip-flop's D input and limiter B its clock. With ``swap`` low, A
sees vi and B sees bp, and with ``swap`` high the two are exchanged. Each path puts out
sign(v + offset) after its delay, with the offset and delay of its source (vi or bp) in
the present swap state. ``lim_gain`` is read but not used: a finite gain rounds the
limiter's edge without moving its mid-point, which alone times the flip-flop. While
``lim_en`` is low both outputs are low. ``pd`` is D at each rising edge of limiter B.
The flip-flop has no reset, as in the circuit, so ``pd`` is unknown until its first
clock edge.

Numerics
--------

The node equations are integrated by RK4 with a fixed step of 1 ns, with vi evaluated
at the start, middle and end of each step. The code, half step and q applied in a step
are those at its start. A limiter's crossing is found inside the step by bisection on
the cubic through the two samples and their slopes (the node equation gives bp's slope,
the source gives vi's). Each edge is then scheduled one step late (and later by the most
negative delay, if any), equally on both paths, so that the flip-flop sees the exact
spacing of its two inputs.

The known-answer check in ``tests/rtl/hopin_model_check.sv`` finds bp's phase at w0 within
2.2e-5 rad of zero at 20.9 MHz and within 8.2e-5 rad at 29.6 MHz (Q = 0.5 to 4), which
is under 0.004% of w0. It also finds the limiter's edges within 0.001 ps of the analytic
crossings of a 30 MHz tone. A 0.5 ns step gave the same code in every case of
``fsm_bench`` at 2.3 times the CPU time.

Parameter file
--------------

One ``key value ...`` line each, keys in any order, SI units. A line whose first word
starts with ``#`` is a comment. Every key must appear exactly once with exactly its count
of values, each a plain decimal number. A missing file or key, a short or long line, an
unknown or repeated key, an unparsable number, an anchor that is not a whole kept value,
or a gm, w0 or tone amplitude that is not positive stops the run with a message and exit
status 1, before any figure is printed.

.. list-table::
   :header-rows: 1

   * - Key
     - Values
     - Meaning
   * - ``w0_anchor_hz``
     - 4
     - w0/2pi of the transistors at the anchor, bands 0 to 3
   * - ``anchor``
     - 1
     - kept value at which the anchors were taken
   * - ``gm_w0``
     - 128
     - gm (S) of one w0 unit at kept values 0 to 127
   * - ``gm_q``
     - 128
     - gm (S) of one q unit at kept values 0 to 127
   * - ``cubic_w0``, ``cubic_q``, ``cubic_sum``
     - 1 each
     - c (1/V^2) of gm3 and gm4, of gm1 and gm2, and of gmf and gms
   * - ``alpha``
     - 4
     - net alpha of each band at its anchor
   * - ``tone_vi_v``
     - 1
     - peak differential tone at vi during a calibration
   * - ``lim_delay_vi_s``, ``lim_delay_bp_s``
     - 2 each
     - delay of the path that carries vi or bp, with swap low and high
   * - ``lim_offset_vi_v``, ``lim_offset_bp_v``
     - 2 each
     - offset at the limiter input of that path, with swap low and high
   * - ``lim_gain``
     - 1
     - small-signal gain of the limiters (read, not used)
   * - ``w0_exponent``
     - 1
     - k, the power of gm_w0 that w0 follows

``tests/cases/model_params_synthetic.txt`` is written by ``scripts/synthetic_params.py``
(``make synthetic_params``). Its bands step by 1.16 in w0, from 13.0 MHz at the bottom of
band 0 to 29.6 MHz at the top of band 3. The DAC follows the law of eighths (137 base
cells, 2 cells a code in the first eighth and one more in each eighth after it, half a
local slope for the half step), gm follows the 0.3 power of the tail current, and
gm_q = 1.25 gm_w0, so Q is exactly 0.5, 1, 2 and 4, and k is 1. The tone is 400 mVpp at the pins
16 dB down (31.7 mV peak at vi), alpha and the offsets are zero and both delays 0.5 ns.
The cubic terms (1.1 for a q unit, 0.28 for a w0 unit and 0.3 for the summer) are
estimates from the tuned cell's HD3, not fits.

Parameters from block runs
--------------------------

The ``model`` bench (``benches/model.py``) writes the parameter file at the corner that
signoff gives it, from four ngspice runs on the netlists that signoff hands the bench. The
biquad core is the extracted one and every other block is its schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit and analysis
     - Parameters
   * - ``dac``
     - the bias cell, the DAC and ``core_bias``, whose diode sets the tune line; a DC sweep
       of the code with the half step off and on
     - the tune line at each of the 128 kept values
   * - ``cells``
     - ``core_bias`` with the tune line forced, a q unit, gm3's five w0 units and gmf, each
       with its common-mode loop and its outputs shorted through 10 Ohm; 25 tune levels
       over the range of the ``dac`` run at -1 and +1 mV of differential input, then a DC
       sweep of +-150 mV differential at the middle kept value
     - ``gm_q`` and ``gm_w0`` at each kept value (a cubic through the four nearest
       levels), and the cubic terms from an odd fit to the fifth power
   * - ``anchors``
     - the analog part with its 50 Ohm sources and 2 pF and 10 kOhm loads, .ac from 5 to
       60 MHz at 1000 points a decade at code 0 of each band and at the top of band 0;
       then the tone selected and .ac at 20 MHz from the tone pins
     - ``w0_anchor_hz`` (the notch), ``alpha`` (the notch's gain over the 5 MHz gain),
       ``w0_exponent`` from the top of band 0, and ``tone_vi_v`` for the 400 mVpp tone
       of the ``calibrate`` bench
   * - ``limiter``
     - taps, swap, both limiters and the flip-flop, driven with vi and bp in phase at
       20 MHz and at ``tone_vi_v``, swap low for 0.8 us and then high
     - for each path and swap state the delay (the mean of the output edge's lag after
       a rising and after a falling crossing) and the offset (half their difference
       times the input's slope); ``lim_gain`` as the least output edge slope over the
       input's slope

The bench then compiles the model and calibrates it at 16, 20 and 24 MHz at q = 1, and
runs .ac of the analog part at each kept code of the model, 2401 points over +-8% of the
model's notch. It prints the kept values (``model_code_16mhz`` and so on, as twice the
code plus the half step), ``agreement_16mhz_pct`` and so on (the model's notch against the
transistors' at the same code), their largest, ``notch_agreement_pct``, which the
``model_agreement`` row holds to 0.5%, ``transistor_error_16mhz_pct`` and so on (the
transistors' notch at the model's code against the tone) and ``w0_exponent``. Last comes
``im3_dbc``, the model's IM3 at the kept code for 20 MHz, which is an estimate of the
model and not a transistor figure. The limiter offsets at the sign-off corners carry no
mismatch, so the model's calibrations there test its tuning law, not the offsets' effect.

Running the model
-----------------

``make model`` builds ``build/model/hopin_run.vvp``, which takes these plusargs:

.. list-table::
   :header-rows: 1

   * - Plusargs
     - Run
     - Prints
   * - ``+params=FILE +ftone=HZ [+q=N]``
     - ``enable`` rises, the hold-off passes, ``cal_start`` is pulsed, and the run waits
       for ``cal_done``
     - ``code``, ``half``, ``cal_cycles`` (cal_start rise to cal_done rise) and
       ``notch_hz`` (model w0/2pi at the kept code)
   * - ``+params=FILE +im3 +code=N +half=H [+q=N] [+record_us=N]``
     - tones of 100 mVpp differential at 5 and 5.5 MHz at vi, 2 us to settle, then a
       record of 2 us (or N, a multiple of 2)
     - ``im3_dbc``: the larger of the products at 4.5 and 6 MHz at the sum output, each
       against the tone beside it
   * - ``+params=FILE +linearity``
     - no simulation
     - a table of band, kept value, w0/2pi and the step from the kept value below, then
       ``range_low_hz``, ``range_high_hz`` and ``code_step_max_pct`` (the largest step of
       w0 per whole code inside a band)

A calibration with no ``cal_done`` within 400 cycles of ``cal_start`` prints nothing and
exits with status 1. The make targets ``model_calibrate`` (``FTONE``, ``Q``),
``model_im3`` (``CODE``, ``HALF``, ``RECORD_US``) and ``model_linearity`` run the three
modes on ``PARAMS``, the synthetic file unless set. One calibration took 0.7 CPU-seconds
and the IM3 run 0.2 CPU-seconds (1.2 with a 20 us record).

Logic bench
-----------

``make fsm_bench`` runs ``tests/rtl/hopin_fsm_bench.sv`` on the synthetic file. It prints
a ``pass`` or ``FAIL`` line for each case and ``failures = N`` last, and exits with status
0 once every case has run, whatever N. A calibration case passes when ``cal_done`` comes
within 300 cycles of ``cal_start``, ``tone_sel``, ``lim_en`` and ``swap`` are low
afterwards, and the kept notch lies within half a step of the tone (the larger of the two
steps of w0 beside the kept value) plus 0.05% of the tone. The 0.05% covers the w0 cells'
compression by the calibration tone (0.02%) and the model's own error. The bend of the law
between the codes that two searches reach under an offset is an error of the calibration
itself and is not in it.

.. list-table::
   :header-rows: 1

   * - Cases
     - Tones
     - Pass condition
   * - q = 1, no offset
     - 16, 20, 24 MHz; a whole code inside each end of the range
     - as above
   * - beyond the range
     - 5% below the bottom and above the top
     - code 0 and code 255, each with the half step
   * - band boundaries
     - w0 at code 6 of bands 1 to 3 (the band trial) and 0.2% and 3% either side;
       at it and 3% either side with offsets of +2/-2 and -2/+2 mV
     - as above
   * - limiter offsets (A/B)
     - 20 MHz at every pair of +-1 or +-2 mV with +-2 mV; 16 and 24 MHz at +2/-2 and
       -2/+2 mV; +2/-2 mV at 28 tones 1.5% apart from 16 to 24 MHz
     - as above
   * - limiter delays
     - 20 MHz, either limiter 50 ps slower
     - as above
   * - q = 0, 2, 3
     - 16, 20, 24 MHz; at q = 0 also with +2/-2 mV
     - as above
   * - no tone
     - tone amplitude zero
     - code 0 without or code 63 with the half step (the end of band 0 that pd's held
       level gives), in time, outputs idle
   * - cal_start early
     - pulse 20 cycles after enable
     - no search before the hold-off ends, cal_done within 258 + 300 cycles of enable,
       notch as above
   * - cal_start held high through reset
     - 20 MHz
     - no search in the 656 cycles after enable; a later pulse calibrates as above
   * - cal_start twice
     - two pulses in the hold-off
     - one calibration only, in time, notch as above
   * - cal_start during a calibration
     - pulse 100 cycles into a search
     - one calibration only, cal_done within 300 cycles of the first pulse
   * - two in a row
     - 17 then 23 MHz
     - as above

The offsets are those of limiter A and limiter B (2 mV is the 3-sigma value), so with
swap low vi carries A's and bp carries B's, and with swap high the reverse.

Reset test
----------

``make fsm_reset`` runs ``tests/rtl/hopin_fsm_reset.sv``, the FSM in the model with the
clock running from time zero. It counts the bits of ``code``, ``half``, ``tone_sel``,
``swap``, ``lim_en`` and ``cal_done`` that are X or Z at every falling clock edge from the
second clock edge with ``enable`` low, through the hold-off and a calibration after
``enable`` rises, just after ``enable`` falls again in the middle of a search, and through
the second hold-off and calibration. It prints ``unknown_outputs = N`` and exits with
status 1 when N is not zero. ``pd`` starts unknown and is not counted.

Results
-------

From runs on this machine with the synthetic parameter file. ``fsm_bench`` took 51
CPU-seconds with the machine busy with eight simulations, and ``fsm_reset`` 2 alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``fsm_bench.failures``
     - 1 of 102 cases
   * - ``fsm_reset.unknown_outputs``
     - 0 in 1,265 checks of 13 bits
   * - cal_cycles, every calibration case
     - 285
   * - ``im3_dbc``, band 2, code 25 with the half step (20.07 MHz)
     - -63.3 dBc

Offsets of +2 and -2 mV move one search by about 6% of w0 at Q = 1 (4 mV on a 31.7 mV
tone) and the other by as much the other way. Because the FSM takes the mean of the two
searches in the log of the DAC current, the kept notch stays within 0.25% of the tone in
every such case at q = 1, also where the two searches end on either side of an eighth of
the code, where the slope of the law changes by a cell a code.

The one miss is at q = 0 with offsets of +2 and -2 mV and a 20 MHz tone. The kept value
is band 1, code 45 with the half step, 1.358% below the tone against a limit of 0.360%.
At q = 0 each search moves by about 12% of w0. Where the two band choices differ, the
direct search in the lower band can then need up to 29% above the band-trial code of the
next band, while the lower band reaches only 23% above it. At 20 MHz that search stops at
code 63, and the mean falls low.

The ``model`` bench in the clean-clone CI run on commit d6c08cb, biquad core extracted:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``w0_exponent``
     - 0.933
     - 0.942
     - 0.916
   * - kept value for 16, 20 and 24 MHz (band times 128 plus twice the code plus the half step)
     - 169, 397, 469
     - 284, 435, 481
     - 163, 323, 467
   * - ``agreement`` at 16, 20 and 24 MHz, %
     - 0.008, 0.041, 0.371
     - 0.056, 0.160, 0.374
     - 0.219, 0.106, 0.231
   * - ``notch_agreement_pct`` (row ``model_agreement``, at most 0.5)
     - 0.371
     - 0.374
     - 0.231
   * - transistors' notch at the model's code against the tone, %
     - 0.094, 0.113, 0.465
     - 0.004, 0.518, 0.763
     - 0.411, 0.391, 0.355
   * - ``im3_dbc``, model estimate at the code for 20 MHz
     - -55.6
     - -49.4
     - -60.2
   * - minutes of the run, first file to last, eight runs side by side
     - 2.7
     - 7.5
     - 2.5

Every model calibration took 285 cycles. The transistors' notch at the model's code lies
up to 0.76% from the tone (24 MHz at ss_cold), which is the model's kept code and not a
calibration of the transistors: the ``notch_frequency`` rows come from the ``calibrate``
bench. At ss_cold the transistors' ``.ac`` starts from ngspice's transient operating
point, which reads bands 1 to 3 high by up to 0.29% (failure log, Operating point at
ss_cold).

Planted fault
-------------

``tests/faults/dac_half_step_four_cells.patch`` draws the half-step cell of the DAC's first
slope with four cells, a slip that the model's ``dac`` run reads. In a run of the ``model``
bench at tt on a copy of the working tree with the patch applied (the circuits of commit
fb12a4f), ``gm_w0`` rose by 0.15 to 0.63% at every kept value with the half step and
stayed within 1e-6 at the others. The model kept the same code for 20 MHz (band 3, code 6
with the half step), and its notch there moved from 20.027 to 20.134 MHz, 0.67% above the
tone. The transistors' notch at that code moved with it (0.65% above the tone against
0.12%), so ``notch_agreement_pct`` stayed at 0.21%: the model and the transistors read the
same DAC. In CI the fault is planted as a ``[[fault]]`` and caught by the DAC's own row,
``dac_monotonic``, whose bench is the cheapest that it fails.

Limits of the model
-------------------

The model leaves out circuit noise (the decision noise of the ``decision_noise`` bench),
the settling of the DAC and of the tune node after a code change, the AC couplings and
followers of the limiter taps, the load change on bp, the integrators' excess phase
(which raises Q at the upper q settings) and alpha's change across a band.
