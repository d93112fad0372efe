HOPIN datasheet
===============

HOPIN is a fully differential second-order Gm-C notch filter for SKY130 with an on-chip
calibration that locks the notch to a reference tone between 16 and 24 MHz. The filter is
a two-integrator loop (gm1 to gm4 with about 2 pF per side at bp and lp) with a feedforward
summer (gmf and gms into a poly load on the sum node), so that

    H(s) = (s^2 + alpha w0/Q s + w0^2) / (s^2 + w0/Q s + w0^2),
    w0 = sqrt(gm3 gm4)/C,  Q = sqrt(gm3 gm4)/gm2.

alpha is the residual of the summer's cancellation and is zero by design. Near w0 the
depth is sqrt((2eQ)^2 + alpha^2) for a fractional frequency error e.

The tuning code has two parts. ``code[7:6]`` selects one of four bands, each a set of
grounded MIM groups at bp and lp switched to vss by NMOS switches, so that C steps by
about 1.16 from band to band while Q and the summer's ratio stay exact by unit count.
``code[5:0]`` and the half step drive a current-steering DAC whose law is piecewise
linear in eighths of the code: a base of 137 cells of 4 um2 (about 97 nA at tt), then 2
cells a code in the first eighth and one cell more a code in each eighth after it, up to
9, and a half step of half the local slope. The current spans 3.54:1 over the code, and
the relative step of w0 stays nearly the same from the bottom of a band to its top. The
DAC sets the tail current of every tuned transconductor. The degenerated cells give gm roughly as the 0.25 to 0.4
power of their tail current, so a band spans about 1.35:1 of w0 and neighbouring bands
overlap by about 17%. The DAC's reference is a threshold-over-resistor current less
part of the beta-multiplier current. It falls about 2.2 times from -40 to 85 C and rises
with the supply, and at one temperature it barely moves with the process, so the slow
cold corner and the fast hot corner land on nearly the same range while other pairings
of process, supply and temperature do not (Operating conditions). The phase of bp
against vi crosses zero at w0 for every Q, and the calibration locks that crossing.

Operation
---------

After ``enable`` rises the bias settles and the FSM waits 256 clock cycles. A rising
edge of ``cal_start`` (an earlier one is latched) starts a calibration. The FSM selects
the tone input and enables the limiters. It first chooses the band, deciding
``code[7:6]`` MSB first at DAC code 6, once in each limiter orientation, and keeps the
lower of the two bands. Inside that band it runs a 6-bit binary search on ``code[5:0]``
with the half step off, keeping a bit when the phase detector reports that bp lags vi,
once with the limiter inputs swapped and the detector's sense inverted (B) and once
direct (A). The limiters are then switched off and the signal input is selected. Each
search's crossing is taken at its code with the half step, and the kept code and half
step are those whose DAC current lies nearest the geometric mean of the two crossings'
currents. The FSM finds them in a table of the log of the DAC current (law of eighths,
above), one lookup a clock cycle: the two crossings, a 7-step binary search and a last
step that rounds to the nearer value. A limiter offset moves the two searches by the same ratio of
w0 in opposite directions, and w0 follows a power of the tune current, so the mean in
log current cancels the limiters' offsets and delay mismatch, also where the two
searches end in different eighths of the code. Choosing the band first keeps both
searches in one band, where the law is monotonic. ``cal_done`` rises 285 clock cycles
after the accepted ``cal_start``.

The kept code is held until the next calibration. It is not corrected for temperature
or supply. In the crossing runs of ``doc/crossings.rst``, w0 at the bottom of band 0 at
tt falls by 28 to 29% from -40 to 85 C and rises by 15 to 17% from 1.62 to 1.98 V, so the notch
moves when either changes after a calibration, and the IP must be calibrated again.

The FSM has no power-on reset of its own. It is reset only while ``enable`` is low, so
``enable`` must be held low while vdd comes up. With ``enable`` high from power-up the
FSM starts in an arbitrary state: it can raise ``cal_done`` with a code that no
calibration set, and it can miss a ``cal_start``.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
   * - synchronise, select the tone, enable the limiters, settle
     - 24
   * - band choice, direct, then swapped, each 2 decisions of 14 cycles, with 8-cycle
       settles after the swap and after the band is applied
     - 72
   * - search B (swapped), 6 decisions of 6 settle and 8 samples
     - 84
   * - swap back, settle, search A (direct)
     - 92
   * - release the limiters and the tone, look up the two crossings, binary search,
       round to the nearer value
     - 10
   * - apply the kept code, cal_done
     - 3

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - in_p, in_n
     - in
     - signal, AC coupled on chip; driven through 50 Ohm per side
   * - tone_p, tone_n
     - in
     - 400 mVpp differential reference tone, AC coupled and attenuated 16 dB on chip
   * - out_p, out_n
     - out
     - filtered signal into 2 pF and 10 kOhm per side
   * - clk
     - in
     - 40 MHz calibration clock
   * - enable
     - in
     - high runs the IP; low powers every bias down and holds the FSM in reset; must be
       low while vdd comes up
   * - cal_start
     - in
     - a rising edge starts a calibration
   * - q1, q0
     - in
     - nominal Q of 0.5, 1, 2, 4 for 00, 01, 10, 11, set by unit count; the integrators'
       excess phase raises the upper settings (0.51, 1.05, 2.15 and 4.54 at tt, band 1,
       code 32, from the bandwidth of bp in a scratch .ac of the analog part, extracted
       core)
   * - cal_done
     - out
     - high from the end of a calibration to the next accepted cal_start or enable low
   * - code[7:0]
     - out
     - kept tuning code: band on [7:6], DAC code on [5:0]
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply vdd
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - reference tone
     - 16 to 24 MHz, 400 mVpp differential
   * - calibration clock
     - 40 MHz
   * - output load
     - 2 pF and 10 kOhm per side to vss

The tuning range covers 16 to 24 MHz, with one search's offset and a step to spare at
each end, at the three sign-off corners. It does not at 8 of the 12 crossings of the
supply and temperature ends with typical, slow and fast transistors: at fast
transistors, 1.98 V and -40 C the lowest notch lies at 19.7 MHz, and at slow
transistors, 1.62 V and 85 C the highest at 18.5 MHz (``doc/crossings.rst``). A tone
outside the range is kept at an end code, and the notch misses it. The passband gains at
5 and 60 MHz, with the notch at 16, 20 and 24 MHz, hold at every crossing, from -1.55 to
+0.31 dB (``doc/crossings.rst``, extracted core).

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Content
   * - bias
     - beta multiplier on res_high_po with start-up, 10 uA sinks to every block, vcm of
       about 0.5 V; a threshold-over-poly reference with start-up, which sets the DAC's
       current together with the beta multiplier, and the output buffer's alone
   * - dac
     - cascoded NMOS cells of 4 um2 (about 1.7% matching a cell) in groups on the six code
       bits and the half step, the slope groups of the upper eighths reaching itune through
       a second switch on c3, c4 or c5; a cascode bias of its own and 0.3 pF at itune
   * - gm_tuned
     - lvt PMOS pair, poly degeneration between split tails, PMOS and NMOS cascodes, a
       quarter of the load under common-mode control. A unit that is switched off has
       its tail, load, common-mode and NMOS cascode gate lines cut, and its NMOS-side
       inner nodes held at vss
   * - gm_sum
     - the summer cell at fixed bias with stronger degeneration
   * - cmfb
     - continuous-time common-mode feedback, sensing at gates only
   * - core_bias
     - the tuning diode, load and cascode replicas, and the summer's bias
   * - biquad
     - gm1 to gm4, gmf and gms, a poly load on the sum node, three CMFB loops, and at bp
       and lp 0.1 pF floating in two plate-swapped halves with lead resistors, about 1 pF
       grounded behind a lead (drawn smaller by the wiring of its node), and three
       switched grounded groups (0.45, 0.39 and 0.34 pF) for the bands. gm3 and gm4, which
       alone set w0, are five units each at twice the degeneration of the others, so that
       a large interferer moves the notch less. The grounded leads are PMOS devices of the
       tails' length in triode, gate on itune and source at vdd, so their resistance (about
       350 Ohm at tt with the notch at 20 MHz) follows 1/gm of the tails, and their lead
       follows the cascodes' lag over codes and corners. gms has 14 units at 1.07 times the
       degeneration against gmf's 13, which takes back the leads' share of net alpha. Two
       0.1 pF MIMs from lpp and lpn to gm3's own tail line, joined to itune through about 20 kOhm, damp the lp common-mode loop,
       and two 0.045 pF MIMs from bpp and bpn to gm4's, joined the same way, the bp loop.
       The core is drawn by ``layout/biquad.py``
   * - mux
     - AC coupling of the signal and the tone (with its 16 dB divider), NMOS pass gates
   * - tap, swap, limiter, pd
     - always-on lvt followers on vi and bp, the limiter swap, two limiters (a first stage
       coupled to the second through an 8 MHz high-pass, which blocks its slow noise and
       offset) and the D flip-flop phase detector
   * - buffer
     - lvt PMOS source followers with their bodies tied to their sources, biased from the
       threshold reference, whose current moves less over the corners than the beta
       multiplier's
   * - hopin_fsm
     - the calibration FSM in SystemVerilog

Results
-------

The results table is kept once, in the README, where ``scripts/results.py`` writes it
from a whole signoff run and names that run. In the models configuration the biquad core
is simulated from its extracted layout (Magic's extraction, capacitance only, with the
parallel fingers of each device folded into one instance), and every other block from
its schematic. The drawn core's own configuration (``signoff/biquad.toml``) simulates
Magic's netlist as it is, for its one row, net alpha at the two ends of the tuning range.

Model and logic sign-off
------------------------

The calibration FSM is signed off against a real-number SystemVerilog model of the analog
part, described in ``doc/model.rst``. At each sign-off corner the ``model`` bench takes the
model's parameters from block runs (the DAC's tune line against the code, gm of the tuned
units and their cubic terms, the notch of each band, the limiter paths' delays and
offsets), calibrates the model at 16, 20 and 24 MHz and compares its notch with the
transistors' at the same codes (row ``model_agreement``). The logic's self-checking bench
(``fsm_bench``) and its reset test (``fsm_reset``) run the unchanged FSM around the model
in Icarus. The ``fsm_flow`` bench takes the FSM through the stock OpenROAD flow on
sky130hd at 40 MHz and times it at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V,
100 C) Liberty corners with a 5% derate. Their figures are in the README's results table.

Plots
-----

``doc/notch.png``, ``doc/calibration_tt.png`` and ``doc/w0_code.png`` are written by
``scripts/plots.py`` from the response runs at tt, ss_cold and ff_hot with the notch
calibrated to 20 MHz, the calibrate run at tt and 20 MHz (biquad core extracted, other
blocks schematic) and the model run at tt, whose parameters come from block runs at tt.
The plots in this version come from those runs of the clean-clone CI run named in the
README, and ``make plots`` redraws them from runs of its own.

.. image:: notch.png

.. image:: calibration_tt.png

.. image:: w0_code.png

``doc/layout.png`` shows the drawn biquad core, written by ``make layout_png`` from the
GDS that ``make layout`` builds.

.. image:: layout.png
