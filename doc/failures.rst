Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name
the bench and corner that showed them. All are schematic simulations.

Bias, DAC and buffer
--------------------

False off current at power-down
   The ``startup`` bench showed 1.24 uA flowing after enable fell. It was ringing of the
   trapezoidal integrator at the disable edge, not a real current. The bench integrates
   with gear, and the off current is now below 1 nA at every corner.

Settling time not found
   ``meas ... when ... cross=last`` finds no event when a current settles without overshoot,
   which left ``settle_us`` missing. The bench now takes the last time each current lies
   outside 1% of its final value from the waveform itself.

DAC not monotonic under mismatch
   A first stage of short lvt PMOS cells in moderate inversion gave a non-monotonic
   sample and a 0.703% step. lvt PMOS threshold matching is about three times worse than
   NMOS in this kit. Both stages now use NMOS cells of 60 um2 with a PMOS turnaround mirror.

No model for a 60 um channel
   An L = 60 um device fails with "could not find a valid modelname", because the kit's
   bins stop at 20 um. Each DAC cell is three L = 20 um devices in series.

DAC gain spread from the bias mirrors
   Small lvt mirrors in the beta multiplier and at the DAC input spread It at code 128 by
   7.5% (one sigma) over mismatch samples. Larger mirrors (W = 32 um, L = 4 um) brought it
   to 2.6%.

DAC far too slow to start or step
   Cells of L = 20 um in series triplets, chosen for matching, put about 2.4 nF of gate on
   the DAC's mirror lines, charged by currents of tens of nA a cell. In the whole circuit
   the tune current was still near zero 8 us after enable, and the biquad's bias
   replicas and common-mode loops sat in a wrong state with the output dead. Every unit
   is now one minimum cell (0.42/0.5 um) run at higher current, about 1,000 um2 of gate
   in all. Start-up takes about 1.1 us and the worst single step settles to 0.1% in
   83 ns. Matching is the price: about 18% a unit, so monotonicity under mismatch is not
   expected; it is listed.

Tuning range short at the corners
   The beta-multiplier current moved the DAC by 0.61x at ss_cold and 1.59x at ff_hot,
   and the degenerated cells give gm only as the 0.35 power of their tail current, so the
   range was 7.3 to 17.8 MHz at ss_cold and 19.2 to 29.2 MHz at ff_hot. The DAC's
   reference is now a threshold-over-resistor current less part of the beta-multiplier
   current, which falls with the process corner, and a third cascaded stage (b = 258)
   makes gm follow the code nearly linearly. The range is 15.0 to 27.3 MHz at tt and 14.8
   to 27.1 MHz at ff_hot.

Slow common-mode reference
   vcm came from a divider on a diode and charged the mux's bias resistors and coupling
   capacitors (about 15 pF) slowly, reaching 0.49 V only after 8 us. A two-stage follower
   now drives vcm, which settles in 0.3 to 1.0 us. The mux's vi bias resistors were
   halved to 65 kOhm, so vi settles in 2.9 us at tt instead of 5.5 us.

Follower gain loss
   The first follower (L = 0.35 um) lost 1.18 dB into 10 kOhm, through the output
   conductance of a short lvt device. Longer, wider followers lose 0.62 dB at tt, which is
   still more than the 0.2 dB budgeted. The rest is taken up by the summer gain
   (gmf/gml).

Control-language traps
   ``{vdd}`` is not substituted inside ``.control``, so benches read ``v(vdd)``. A vector
   named ``c`` silently takes the speed of light.

Biquad core
-----------

Common-mode oscillation in a unit
   The common-mode trim devices and their control diode had L = 2 um, which made the
   control line slow, and the unit bench oscillated at about 4 MHz. The trims and the
   diode use L = 0.5 um.

Common-mode offset of 30 to 55 mV
   The control diode sat at V_DS = V_GS while the trims sat at about 0.15 V, so the copy
   was not faithful. A cascode copy in the diode branch brought the offset under 10 mV.

lp common-mode loop with 8x peaking
   The floating MIM pairs carry no common-mode charge, and the tail conductance couples
   the bp and lp common modes, which left the lp loop near 15 degrees. 0.3 pF of each
   side's 2 pF moved into grounded MIM, which took tt and ff_hot above 72 degrees but left
   ss_cold at the top code at 6 degrees (lp) and 12 degrees (bp), with 20 dB of
   common-mode peaking.

Common-mode ringing at ss_cold
   The bp and lp common-mode loops are coupled through the gm3 and gm4 tails, resistively
   through the tails' output conductance and capacitively through the source nodes, so
   the lp loop alone is regenerative and is held only by the bp loop. A smaller trim
   share latched the operating point (bp at 0.19 V, lp at 1.02 V), and wider mirrors made
   the bp loop regenerative too. Moving most of each side's 2 pF into grounded MIM
   (0.1 pF floating in two plate-swapped halves, 1.6 pF grounded) and making the sense
   devices four times wider gives at least 48 degrees at every corner and no peaking.

Output noise from the loads
   ``.noise`` showed the NMOS loads and common-mode trims making 88% of the MOS noise at
   the output, 59% of it in the summer. gml became a poly resistor load on the sum node
   (so the passband gain is gmf times a resistor, which tracks the constant-gm bias), and
   the summer loads went to L = 4 um. The core's noise fell from 553 to 436 uV at tt.
   Longer tuned loads cut it further but took the top-code headroom below zero, so they
   were not kept. The row stays unmet.

PMOS cascode in triode at ff_hot
   The output common mode equals the input common mode, so the input device and its
   cascode share one V_SG, and at ff_hot the cascode had up to -190 mV of margin, with
   gm/go of 32 dB and a passband 1.2 to 2.3 dB low. The input pairs' bodies go to vdd,
   which lifts the sources.

Cascode bias drifting with code
   A plain ratioed diode bias moved the cascode margin from one end of the code range to
   the other, because the tail current spans 6.7:1. Fixed shares from ib_core were added
   to both cascode biases. The margin still falls at the top code.

Net alpha changing with code
   The cascode pole tracks gm, so the excess phase stays roughly constant with code,
   while the lead resistor's phase lead grows with frequency. A shorter cascode
   (L = 0.35 um) and the body change brought the lag from 72 to about 28 mrad at mid
   code, and the lead resistor cancels alpha there. The code ends are not cancelled yet.

Bias generators feeding each other
   The cascode bias sinks of the core took their current from the replica outputs, whose
   cascodes they bias, so the bias had a zero-current solution and needed gmin stepping
   at ss_cold. The sinks now run from copies of the tune current and a fixed mirror.

Load gate lines slower than the tails
   The replicas that drive the load gates were weak, so the tails came on first, bp and
   sum rose towards the supply and lp collapsed. The replicas now carry twice (tuned) and
   three times (summer) their current at the same density. The core reaches its common
   mode within about 0.1 us of vcm at every corner.

Common-mode loops at the new top current
   The three-stage DAC raised the top tune current, and at ss_cold the bp and lp
   common-mode loops lose most of their margin there (10.9 degrees at 65 uA, against 47.9
   at 41.5 uA). The positive common-mode coupling through the gm3 and gm4 tails also makes
   ngspice fall back to a transient operating point at ss_cold. Not fixed; listed.

Open-loop reading of a coupled loop
   Opening the lp common-mode loop alone gave -180 degrees at DC, because through the bp
   loop the opened loop has a right-half-plane pole. The closed-loop common-mode peaking
   is checked alongside the loop gain.

Source of the lp common-mode coupling
   To find which part of the gm3 and gm4 tails couples the bp and lp common modes, copies
   of the ``stability`` bench's own lp and bp loop decks were run at ss_cold with those
   two cells changed, on the schematic. At the top of band 3 the tails of gm3 and gm4
   sit at V_DS = 0.15 V against V_DSAT = 0.11 V, with 308 uS of output conductance for
   130 uA (five units, one side). Ideal current sources in place of those tails gave
   79.7 degrees (lp) and 110.4 degrees (bp), and the operating point converged at DC. An
   ideal source with the tail's output conductance alone, AC-coupled, gave 43.3 degrees
   (lp). A buffered tail gate line gave 31.2 degrees, so the coupling through the gate
   capacitance into itune is small. The resistive coupling through the tails' output
   conductance, and the capacitance at the source nodes, are the cause.

lp common-mode loop at ss_cold (kept)
   The ``stability`` bench gave 27.9 degrees at ss_cold, in the lp loop at the top of
   band 3. Two MIM capacitors of 7 by 7 um (about 0.1 pF) from lpp and lpn to a tail
   line of gm3's own, which a poly resistor of about 10 kOhm (``res_high_po``, 0.35 by
   8.9 um) joins to itune, feed the lp common mode to gm3's tails, a local lead for that
   loop. The two capacitors cancel for the differential signal. The ``stability`` bench
   at ss_cold then gave 60.8 degrees as the least margin (the sum loop, unchanged), with
   79.9 degrees in the lp loop and 70.7 degrees in the bp loop at the top of band 3 and
   no common-mode peaking above 0.11 dB. Without the resistor, the same capacitors on
   itune itself left 27.7 degrees. The ``biquad`` bench at tt moved every band end down
   by 1.7 to 2.7% in frequency (27.43 to 26.69 MHz at the top of band 3, 13.01 to 12.79
   MHz at the bottom of band 0) and the worst net alpha from 3.94 to 3.99%. The
   ``tuning`` bench at tt gave 12.78 to 26.69 MHz with 17.70% overlap (12.99 to 27.43
   MHz and 17.20% before). The ``response`` bench at 20 MHz, before and after: at tt a
   depth of 42.5 and 38.9 dB (the kept code rises from 145 to 149 with the half step,
   where net alpha is higher), passband -0.41 and -0.43 dB at 5 MHz, 0.03 and -0.01 dB
   at 60 MHz, noise 467.4 and 470.4 uV, HD3 -52.4 and -52.5 dBc; at ff_hot a depth of
   36.0 and 39.9 dB, noise 495.7 and 497.0 uV. The core is drawn with the new devices
   (Magic and KLayout DRC clean, LVS match, 195,693 um2 against 192,236 um2). The
   ``stability`` bench then gave 60.9 degrees at tt and 84.9 degrees at ff_hot, and 48.3
   degrees at the crossing corner ss_cold_passives_low (lp loop, top of band 3), where
   the crossing runs had 13.3. At ss_cold the ``response`` bench gave a depth of 54.0
   and 48.8 dB, passband -1.93 and -1.96 dB at 5 MHz (limit -2.0) and -2.23 and -2.27 dB
   at 60 MHz (listed), noise 325.6 and 327.2 uV. All schematic runs.

   The damping capacitors cost DAC settling. The ``dac_step`` bench at ff_hot gave 347 ns at the
   itune node against 161 ns before: the node now overshoots by about 0.9% of a
   one-code step from 100 to 200 ns after it and takes about 300 ns to come within
   0.1%. A copy of the bench's deck gave 351 ns with 20 kOhm in place of 10 kOhm, 299
   ns with MIMs of 5 by 5 um and 262 ns with 3.5 by 3.5 um and 20 kOhm, so the cost
   follows the capacitors, not the resistor. The ``stability`` decks gave 55.8 degrees
   (lp) with 5 by 5 um and 10 kOhm, and 63.8 degrees with 5 by 5 um and 15 kOhm
   (ss_cold, schematic).

Regenerative lp loop: smaller steps not kept
   Before the damping capacitors, several cheaper changes were tried on copies of the ``stability``
   bench's lp and bp decks at ss_cold (schematic). None was kept:

   * a 1 pF capacitor on the cmlp line: 9.3 degrees (lp), and 1 pF on cmbp as well: 6.5;
   * capacitors from lpp and lpn to the cmlp line: 32.3 degrees with 100 fF each, 39.9
     with 300 fF and 47.8 with 600 fF, far too much load on lp;
   * four cmfb units on bp in place of two: 24.9 degrees, and two on lp: 28.2;
   * sense devices of the bp cmfb twice as wide: 28.4 degrees.

Common-mode loops with the output buffer on sum
   The ``stability`` bench loaded sump and sumn with 100 fF in place of the output
   buffer and built its loops from the schematic core, so neither the followers' load
   nor the drawn core's wiring entered. It now breaks each loop in the extracted core
   inside the whole analog part, with the buffer and its 2 pF and 10 kOhm loads on sum
   and the taps on vi and bp. On the circuits of commit 83d9cd8 it gave 42.2 degrees at
   tt in the sum loop (unity gain at 105 MHz, both code ends), 45.6 degrees at ss_cold in
   the sum loop and 37.6 degrees there in the bp loop at the top of band 3.

   The sum loop's second pole is its cmfb's control line, which drives the trim gates of
   26 summer units from three cmfb diodes. Runs of the sum loop alone at tt, top of band
   3: two cmfb units in place of three gave 36.2 degrees, four 45.9 and six 50.3 (20 uA
   more a unit); sense and reference pairs 6 um wide in place of 12 um gave 49.2 degrees,
   and 3 um wide 60.0 degrees, with 40 dB of loop gain against 44 dB.

   Narrower pairs in every cmfb (commit 3fd5849) also lifted the bp loop to 59.4 degrees
   at ss_cold, but they cost the notch. Calibrations at 20 MHz gave 34.3 dB of depth and
   32.8 dB of rejection at ff_hot and 34.4 and 34.0 dB at ss_cold, against 35. The sense
   pairs load bp and lp through their source nodes, and that load is a term of net alpha.
   Each attempt on the bp cmfb alone failed the same way or worse: 3 um pairs gave
   34.9 and 35.2 dB of depth with 33.1 and 32.6 dB of rejection (ff_hot, ss_cold); 6 um
   by 1 um pairs 31.3 and 29.4 dB; diodes twice as wide moved its equilibrium so far
   that the loop lost its gain and the calibration at ff_hot kept 17.2 dB. Only the sum
   cmfb keeps the 3 um pairs, because the sum node does not enter net alpha.

   The bp loop got the lead that the lp loop already has: two MIMs from bpp and bpn to a
   tail line of gm4's own, joined to itune through about 10 kOhm, with the grounded bp
   MIMs smaller by the same capacitance. With 7 by 7 um (about 0.1 pF) the bp loop had
   66.8 degrees at ss_cold, but with the grounded MIMs unchanged the 20 MHz tone moved to
   the bottom of band 3 at tt, where net alpha is large (34.6 dB of depth); with them
   reduced the interferer cost 2.9 dB at ff_hot (33.7 dB of rejection) and the rejection
   run at ss_cold found no operating point. With 4.5 by 4.5 um (about 0.045 pF) the bp
   loop has 52.2 degrees at ss_cold at the top of band 3, and the calibrations gave
   37.3, 44.8 and 42.3 dB of depth and 36.4, 43.8 and 38.5 dB of rejection at ff_hot,
   ss_cold and tt. That is kept.

   At the twelve crossing corners, with 3 um pairs in every cmfb, every loop kept at least
   54.1 degrees except at ss_cold_passives_low. There, at the top of band 3, the bench had
   given the bp loop 31.4 degrees with 12 um pairs and the lp loop a regenerative loop
   gain of -0.83 at DC, short of unity, which the margin reads as no crossing. A transient
   of the whole analog part there with a 50 mV, 10 ns supply kick (``cm_kick`` bench)
   rang on, with 0.36 V peak to peak of bp common mode in the first 0.5 us after the kick
   and 0.39 V 2.5 us later. With 3 um pairs the bp and lp loops had 28.4 and 20.6 degrees
   there, and the kick died away to 0.56 mV.

   With the 12 um pairs back in the bp and lp cmfbs and the bp lead (commit 93c10b1), the
   bp and lp common modes at ss_cold_passives_low oscillated again, at 12 to 14 MHz and
   without a kick: 0.16 V peak to peak on bp and 0.29 V on lp from 0.5 us on, and the
   bench gave the bp and lp loops 6.8 and 5.5 degrees at the top of band 3. Every other
   crossing kept at least 58 degrees. Copies of the ``cm_kick`` deck with the extracted
   core edited in place (not committed) tried:

   1. The bp lead 7 by 7 um: the ringing grew from 3 to 9 mV.
   2. 50 fF from each bp and lp net to its cmfb's control line: it decayed, but to 14 mV
      after 2.5 us; on bp alone the common modes latched at 0.29 and 0.88 V.
   3. The lp lead 8 by 8 um: the ringing grew; 8.5 um decayed by about 2 each 0.25 us, and
      9 um by about 3. With 9 um the live rejection at ss_cold fell from 43.8 to 41.2 dB.
   4. The lp lead 9 by 9 um (grounded lp MIMs 21.5 um) with gm3's line joined to itune
      through about 20 kOhm in place of 10, committed as 20a1469: the ringing decayed six
      to eight times each 0.25 us, with 8.5 and 9.6 degrees to the bp and lp loops, but
      its clean-clone CI run gave 32.7, 35.7 and 34.4 dB of live rejection at ff_hot at 16,
      20 and 24 MHz, against 33.1, 36.4 and 35.0 dB before, 39.3 against 42.9 dB at
      ss_cold and 16 MHz, and ``notch_depth_mismatch`` below 35 dB in 4 of 8 samples,
      against 2. The notch comes before the loop margin, so it was not kept.
   5. The lp lead 8 by 8 um with gm3's line at 20 kOhm: 33.7 dB of live rejection at ff_hot
      and 20 MHz, against 35.
   6. 50 kOhm on gm3's and gm4's lines with the 7 um lp lead: the ringing went on.

   Kept: the leads as in 93c10b1, with gm3's and gm4's lines each joined to itune through
   about 20 kOhm, so that the leads act below the ringing frequency. A 50 mV supply kick at
   ss_cold_passives_low now rings near 15 MHz and dies away by about two each 0.25 us, to
   0.03 mV 2.5 us after the kick, and nothing rings before it. The calibrations gave 33.1,
   36.3 and 35.0 dB of live rejection at ff_hot at 16, 20 and 24 MHz and 35.3 dB at
   ss_cold and 24 MHz (33.7 before), in the clean-clone CI run on 758dd9a, which holds
   the circuits of commit 5921d18, extracted core, and the same to 0.1 dB in the run on
   9eb68d5. The loop margin there stays small and is listed under
   ``crossing_stability``.

Operating point at ss_cold, three attempts
   Every operating point of the biquad at ss_cold falls back to a transient one. The
   regenerative coupling through the gm3 and gm4 tails is the likely cause, since only
   ideal tails in gm3 and gm4 gave a DC operating point (see above). Three attempts, each at ss_cold with the bench's own decks,
   schematic:

   1. Every tail and mirror of itune, ib_core and ib_cmfb at W = 20 um in place of 10
      (L = 0.5 um): the operating point still falls back, and the lp margin was 30.8
      degrees. The gm3 tail still had 262 uS for 128 uA at V_DS = 0.16 V. The summer's
      tails were left at W = 10 um in this run, so its sum node sat near vss; neither
      the bp nor the lp loop passes through it.
   2. Every device of the itune and ib_cmfb mirrors at L = 1 um, W = 20 or 30 um: at W
      = 20 both decks fell back and the lp margin fell to 16.6 degrees; at W = 30 the lp
      deck converged and the bp deck fell back, with 23.3 degrees (lp) and 36.6 (bp). The
      tail then carries its full ratio of itune (160 against 130 uA) and sits at V_DS =
      0.12 V.
   3. The lp damping capacitors (kept for the loop margin): every deck still falls back.

   The tails need more V_DS at ss_cold, which only a lower V_SG of the input pair can
   give. The row stays open.

Tuned cell headroom at ss_cold, three attempts
   The ``gm_tuned`` bench gave 15.2 mV at ss_cold (tail, top code), 26.8 mV at ff_hot
   (nmos cascode, top code) and 38.6 mV at tt (input pair, top code), and at ss_cold
   also 44.1 mV at the bottom code (nmos load). A copy of the bench's deck gave, with:

   1. every tail and mirror of itune, ib_core and ib_cmfb at W = 20 um: 46.8 mV at the
      top code and 48.1 mV (load) at the bottom at ss_cold, 52 mV at tt, but the nmos
      cascode at the top code at ff_hot fell from 27 to 0 mV;
   2. input pairs, with their copies in the load replica and the cascode bias, at W =
      18 um: 52.5 mV at the top code at ss_cold but 41.5 mV at the bottom, and gm rose by
      16% at mid code, which moves the whole tuning law;
   3. the same at L = 0.5 um: 49.7 mV at the top code and 39.6 mV at the bottom at
      ss_cold, gm up by 14%, and the excess phase at mid code fell from 19.8 to 6.0
      mrad, which would undo the lead resistors' cancellation of net alpha.

   The row is set by three different stacks at three corners: the tail at ss_cold, the
   input pair at tt and the nmos cascode and load at ff_hot, whose two margins add up
   to only 88 mV at the top code. None was kept, and the row stays open.

Limiters, taps and the calibration FSM
--------------------------------------

Limiter offset with lvt PMOS pairs
   pfet_01v8_lvt matches about three times worse than nfet_01v8, and an 8 um2 lvt input
   pair gave 5.4 mV of offset (one sigma). The limiters use NMOS pairs with their inputs
   biased from a replica of one load, which gives 1.6 mV. That is still above the
   2 mV (3 sigma) budget and is listed.

Limiter offset traded against tone amplitude
   Doubling the first and second input pairs (32/2 and 8/1) brought the offset from 1.41
   to 0.69 mV (one sigma, 32 samples of 4 limiters at tt). The larger first pair divides
   the tone on the tap's 1 pF coupling, from 26.4 to 21.2 mV peak at tt, which is still
   above the 15 mV the limiter needs. The front end was later coupled after its first
   stage (below), which set the offset by the second stage instead.

Phase decisions assumed noiseless
   Devices are silent in an ngspice transient, so every calibration run shows clean
   decisions. ``decision_noise`` (``.noise`` referred to the limiter inputs) shows 107 to
   155 ps of crossing jitter, 0.5 to 0.7% of frequency error for one search after the
   vote, because the biquad's in-band noise and the limiters' own noise sit on a 20 mV
   tone. The vote over the last four 40 MHz samples sees only two or three distinct
   tone periods. Not fixed; listed.

Limiter gain too low
   PMOS pairs with their gates near vss left only about 0.2 V for the load drop and a
   gain of 2.4 a stage. NMOS pairs with 0.4 V drops give 6.5 to 8.4 a stage.

Tap delay mismatch
   20 uA followers lagged by 5 degrees and their mismatch gave 0.11% (one sigma) of
   frequency error, which the swap cannot cancel because it sits after the taps. 40 uA
   followers with long-channel mirrors lag by 2.3 degrees and give 0.030%.

Stuck phase detector gave a mid code
   With the sense inverted in the second search, a stuck pd gives A = 255 and B = 0, so
   S landed mid range. When one search keeps every bit and the other none, the FSM now
   keeps the end that search A reached. A real tone cannot give that pattern.

Decision noise bench biased from the bias cell
   The ``decision_noise`` bench set w0 with an ideal tune current and fed the taps and
   limiters from mirrors of its own. It now takes every bias from the bias cell and the
   DAC, as the chip does, and places the code as the FSM does without noise: the band at
   DAC code 2, six bits of the code, then the half step. At 16 MHz that gives band 1,
   code 6 with the half step at tt (w0 16.06 MHz), band 2, code 4 at ss_cold and band 0,
   code 20 at ff_hot. ``decision_error_pct`` moved from 0.641% to 0.643% at tt, and is
   0.550% at ss_cold and 0.705% at ff_hot (schematic runs of the bench, limiter as
   before).

Limiter noise and the slow share
   A ``.noise`` breakdown of the same deck at tt put 53% of the noise power at the two
   limiter inputs in the limiters themselves (the 64 um2 input pairs, and the kT/C of the
   480 kOhm input bias resistors, which lies below 0.3 MHz), 41% in the biquad's noise at
   bp (gm3, gm4 and the loads of gm1 and gm2), and the rest in the taps, swap and mux.
   The tap lost 36% of the tone into the input pairs' gate capacitance. Noise below
   1 MHz was 18% of the power, and decisions one tone period apart correlated by 0.19,
   so neither the vote nor a longer average could remove that part.

Limiter coupled after its first stage
   First attempt at ``decision_noise``. The first stage got a 16/0.5 input pair at 40 uA
   with 20 kOhm loads and 0.1 pF across them, and drives the second stage through 0.5 pF
   with 72 kOhm to the load replica (a 4 MHz corner). The coupling blocks the input
   resistors' kT/C and the first stage's offset, and the smaller pair raised the tone at
   the limiter input from 21.2 to 27.4 mV peak. ``decision_error_pct`` fell from 0.643%
   to 0.472% at tt, the slow share from 18% to 1%, and the correlation between decisions
   to zero (schematic run of the ``decision_noise`` bench). On this circuit, twice the
   band capacitor gave 0.471%, because the gain at the tone falls with the noise.

More first-stage current and a second pole
   Second attempt. The first stage at 80 uA with 10 kOhm loads, a 24/0.5 pair, 0.2 pF
   across its loads and 0.05 pF across the second stage's gave 0.434% at tt, against
   0.472%. Run as the ``decision_noise`` deck in plain ngspice with the limiter
   exchanged, at tt, schematic.

Coupling corner at 8 MHz
   Third attempt, kept. With 36 kOhm in place of 72 kOhm the coupling corner moves from 4
   to 8 MHz and removes more of the biquad's noise below the tones. The
   ``decision_noise`` bench gave 0.421% at tt (against 0.434%), 0.372% at ss_cold and
   0.446% at ff_hot (0.643%, 0.550% and 0.705% before the three attempts), schematic.
   The biquad's own noise at bp now makes about two thirds of the noise power and alone
   gives about 0.37% at tt, so the row stays missed. Each limiter draws 185 uA at tt while
   on (120 uA before) and 4 nA while off (0.58 uA at ff_hot). With this limiter the
   ``bp_load`` bench gave -0.098, -0.082 and -0.101 fF at tt, ss_cold and ff_hot, the
   ``limiter`` deck (run in plain ngspice, not a sign-off bench) switched once at every
   threshold at 16 and 24 MHz at all three corners, and one ``calibrate`` run at tt and
   20 MHz kept code 145 with a notch error of 0.081%, 42.3 dB of depth and 275 cycles.

Averaging needed for the decision noise row
   A model of the vote in the ``decision_noise`` bench's terms, with uncorrelated
   decisions once a tone period and samples at 40 MHz, shows the majority of n samples
   narrowing the error of one decision by 0.66 for 8 samples, 0.35 for 32, 0.25 for 64
   and 0.18 for 128. Reaching 0.1% from the kept front end's 0.467% for one decision at
   tt needs about 80 to 100 samples, about 2.3 us, for each late decision at 16 MHz.

Phase path mismatch ahead of the swap
   The ``path_mismatch`` bench (tt, 20 MHz, vi and bp in phase at 33 mV peak, 8 mismatch
   samples, schematic) measures each limiter's input-referred offset, the delay between
   the two limiter outputs in each orientation, and the linear skew and gain mismatch of
   taps and swap from .ac. With the earlier limiter the offsets reached 1.32 mV at the
   limiter input (0.84 and 0.68 mV one sigma for limiters A and B), and the delay between
   the limiters reached 705 ps, 4.4% of w0 in each orientation (2.6% one sigma). What
   does not cancel in the mean of the two orientations was 12 ps at most (0.076% of w0),
   and it matched the .ac skew of the taps sample by sample, so the part ahead of the
   swap is the tap and stays within 0.08%. The bench draws other samples than the
   mismatch calibration, but no sample comes near the 1.8% error of sample 8 there. The
   20 codes between its searches point to the limiters' offsets instead, which move each
   search by several percent and cancel in the mean only to first order. With the kept limiter the same
   bench gave 0.32 and 0.46 mV one sigma, 1.7% of w0 in each orientation (3.1% at most)
   and at most 5.9 ps (0.037%) left in the mean. The offset is now the second stage's
   8 um2 pair divided by the first stage's gain of about 5 at the tone.

Mismatch calibration with the kept limiter
   The ``calibrate`` bench at tt and 20 MHz with 8 mismatch samples (schematic) kept
   every notch within 0.25% of the tone (0.022% to 0.251%), and the last trials of the
   two searches lay at most 4 codes apart in every sample, against 20 codes in sample 8 of
   the earlier run. The depth still missed 35 dB in samples 1, 2, 4 and 8 (33.9, 27.9,
   33.8 and 32.9 dB, 38.8 to 39.3 dB in the others), the same samples as before, and
   sample 2 gave 27.9 dB with the notch 0.038% from the tone. What remains of that row
   is the depth of the notch itself under mismatch in the core, not the calibration.

Whole circuit
-------------

Phase decisions lost in the time step
   The first whole-circuit calibration ended at code 255 with the half step, as if no tone
   were present. The limiter and flip-flop edges were resolved on a 1 ns grid, because
   the truncation error control did not cut the step at those edges, so D and CLK were
   one step apart and pd flipped at random. With ``trtol = 1`` the edge spacing is
   resolved to about 12 ps (one sigma) and pd reads steadily. The calibration bench costs
   about 2.5 times more time points for it.

Clock receivers adding to the run time
   Kit buffers on the clock, enable and cal_start pins switched 80 times a microsecond and
   cut the step each time, which added about a quarter to a 1 us slice of the calibration
   (48 s against 38 s of CPU). The pins now go straight to the FSM's own receivers in
   d_cosim, with a wire load on each pin.

Power over budget
   The whole circuit draws 6.17 mW at tt with the notch at 24 MHz (5.16 mW at 20 MHz),
   against 5 mW. The cube-law DAC takes the tune current to 55 uA at the top code, and the
   DAC's faster cells, the vcm driver and the larger core replicas each added to it. Not
   trimmed yet; listed.

Passband low at ss_cold
   The chip gain is -2.26 dB at 5 MHz and -2.06 dB at 60 MHz at ss_cold, against -2.0 dB,
   while tt and ff_hot sit near -0.8 and -0.4 dB. The summer's gain is gmf times a poly
   load, and at the slow corner gmf falls further than the load rises. Not fixed; listed.

Calibration landing below the phase crossing
   At tt the search kept code 92 with the half step at 20 MHz, 0.385% below the notch
   that .ac puts at the same code, and the bias grew with the tone. A transient of the
   analog part alone, held at the .ac crossing code with the limiters off, showed bp
   leading vi by 77 to 90 ps at every tone amplitude from 8 to 33 mV, so the cause was
   linear. The biquad alone reproduced it (10 mrad between .ac and transient at 20 MHz),
   and removing the two disabled q groups removed it. In an off unit the nmos cascodes
   were left at the edge of conduction with np and nn floating on pA of leakage, and
   the two analyses disagree on that load. Off units now cut their nmos cascodes at the
   gate line and hold np and nn at vss, after which .ac and the transient agree within
   0.2 mrad. Parking the pmos side as well was tried and dropped, because the pmos
   cascode's body is its source node dp, and dp at vss forward-biases the output
   junction (net alpha rose to 4 to 9%). The calibrate bench at tt and 20 MHz then kept
   code 91 with a notch error of 0.075%.

Interferer moving the notch
   With the calibration bias gone, the live 200 mVpp interferer at tt and 20 MHz was
   rejected by only 32.7 to 33.7 dB against 38.3 dB from .ac at the same code, and by
   37.4 dB at half the amplitude, so the loss is gm compression. Only gm3 and gm4 set
   w0, while gm1 against gm2 and gmf against gms see equal swings at w0 and keep their
   ratios. Three variants of gm3 and gm4 were run at the .ac-best code for 20 MHz
   (schematic, tt, analog part at a fixed code): five units at 1.75 times the
   degeneration, 42.4 dB .ac and 35.8 dB live; six units at 2.25 times, 37.3 and
   34.5 dB, because the code for 20 MHz fell and the units ran at less overdrive; five
   units at twice the degeneration, 44.4 and 38.6 dB. The last was kept. The whole
   calibration at tt then gave 43.7 dB .ac and 39.7 dB live, with 0.42 mW more supply
   at 20 MHz and a lower top of the range (see below).

Clock breakpoints in the calibration run
   A pulse clock puts four breakpoints in every 25 ns period, and each one restarts the
   step from a few ps, so the clock alone cost about 28 of the 57 time points in each
   period of the hold-off. With rounded edges (10 to 90% in 3 ns) the calibration
   transient still took 349 s at tt, and 60% more per microsecond of search than with a
   sine. The clock pin feeds only the FSM's receiver in d_cosim, so the bench drives it
   with a full-swing 40 MHz sine from 50 ohm. The calibration transient now stops when
   cal_done rises, the interferer and idle part run as a second transient of the analog
   part at the kept code, and both use KLU. One calibrate run at tt, alone on the
   machine, fell from 588 to about 260 CPU-seconds.

Time step of the calibration
   The kept value must not depend on the time-step control. At tt and 20 MHz the
   calibrate bench kept step 242 (code 121, no half step) with a 1 ns step limit and
   ``trtol`` of 1 or 2, and step 241 with a 0.5 ns limit (notch error 0.101% and
   0.011%, schematic runs of the calibrate bench). The one-step difference is the
   trapezoidal rule's frequency warping of the biquad, about 0.13% of w0 at 1 ns. The
   bench keeps the 1 ns limit, which costs a third less CPU.

Tuning range after the degeneration change
   Twice the degeneration in gm3 and gm4 brings their gm closer to 1/R of the
   degeneration resistor, so the law flattens at the top codes. The top of the range at
   tt fell from 26.5 to 24.2 MHz and the 4% margin above 24 MHz is lost there, while the
   24 MHz calibration at tt still lands within 0.2% at code 249. The range is left to
   the band scheme, and tuning_high stays listed.

DAC bench overrunning its time at ss_cold and ff_hot
   The DAC transfer sweep shared its deck with the step test into a biquad, whose supply
   was held at zero through the sweeps. The unpowered biquad failed every DC point, and
   each code fell through gmin and source stepping to a transient operating point, so
   the bench overran 30 minutes at ss_cold and ff_hot. The transfer and the step test are
   now two decks (``dac`` and ``dac_step``), and the transfer takes about 3 CPU-minutes
   at ss_cold. The step test gained the row ``dac_settle``, the plan's 6-cycle wait.

FSM image not found in a clean clone
   Two clean-clone sign-off runs failed every calibrate run: most ended with cal_done
   never rising and the code never moving, and some sat with 2 s of CPU until the
   bench's 30-minute time-out, both ngspice threads waiting on futexes. ngspice folds
   the case of model strings, so the absolute path of the FSM image in ``sim_args``
   lost the capitals of the clone's folder name, Icarus could not open it, and d_cosim
   ran with no ports. It said so only in a plain line and a warning, which the bench
   did not read. The image is now named relative to the run folder, the bench plumbing
   fails a run whose log says that a file could not be opened or that the
   co-simulator's ports do not match, and it kills an ngspice run that uses no CPU for
   60 s and starts it again, at most twice, reporting each restart. No stall has been
   seen with a readable image.

Bands and tuning law
--------------------

Bands of switched capacitance in place of switched units
   The first band plan switched groups of tuned units. A paper check against switched
   capacitance at bp and lp found the same interferer swings (neither changes Q or the
   node scaling) and the same tail-current span, less power at 24 MHz (the top band
   has the least capacitance, so the least gm), exact Q and gm1:gm2 and gmf:gms ratios
   in every band and q setting, and twelve more devices instead of a second set of unit
   groups. The loop's noise rises as 1/C, by about 1.3 times in the top band, on a loop
   share of about 150 uV. The biquad now switches three grounded MIM groups a side at
   bp and lp through NMOS switches to vss, decoded from code[7:6] by kit gates.

First band ratio too large for the DAC's span
   With groups sized for a band ratio of 1.23, the ``tuning`` bench at tt showed 11.8 to
   29.5 MHz but only 10.8% overlap between bands (11.6% at ff_hot), against twice one
   search's 3-sigma limiter offset. The range had margin to spare at every corner
   (12.3 MHz at the bottom at ff_hot, 30.9 MHz at the top at ss_cold), so the groups were
   cut to a ratio of 1.16. The same bench then gave 13.0 to 27.4 MHz and 17.2% overlap
   at tt.

Band decided too high in the band
   The FSM first decided the band at DAC code 20. The tone then lands where the next
   band's code 20 lies, and a search offset has only the space between that point and
   the top of the lower band. Deciding at code 2 puts the band switch near the bottom
   of the upper band, so the lower band's whole overlap takes the offsets. Two FSM
   self-check cases had their expected codes tied to code 20 and were moved to tones
   that lie clear of any band switch.

Band decided at the bottom of a band with the law of eighths
   With the DAC's law of eighths, code 2 lies only 3% of tune current above the bottom
   of a band, against 8% with the linear law, and the tone lands closer to the bottom
   of the upper band, where net alpha is far from zero. On the drawn core with the new
   DAC the ``response`` bench at ff_hot and 20 MHz kept band 3, code 3 with the half
   step, 26.5 dB deep, and a calibrate run at tt kept band 3, code 4, 32.4 dB deep.
   The FSM now decides the band at code 6, about 9% above the bottom of a band. The
   same runs then kept band 2, code 30 with the half step at ff_hot (37.3 dB; the
   calibrate run 37.8 dB with 36.9 dB of live rejection) and band 2, code 33 with the
   half step at tt (46.2 dB, 39.4 dB live), and the FSM's self-check passed its 126
   cases (working-tree runs on the drawn core).

Every band the same in the biquad bench
   The bench set the band gates with ``let level = supply*(band < group)``. In the
   control language ``<`` redirects input, so every band ran with the same gates and
   the bench printed one band four times. It now sets each level with an ``if``.

Kept code one half step off at ss_cold
   A single calibrate run at ss_cold and 20 MHz, before the lead on the grounded
   capacitors, kept band 3, code 13 with the half step off, 0.555% from the tone, while
   the ``response`` bench's .ac bisection gave code 12 with the half step, 0.11%. The two searches ended at 12 and 13, as two limiter offsets of
   opposite sign do, and the mean of A and B then errs by up to half a whole code. At
   ss_cold the law is steepest, and a whole code near the bottom of band 3 moves w0 by
   about 0.88%. The ``tuning_step`` row now holds the step per whole code, which bounds
   that error, instead of the step per half step. The law is not changed yet. In the
   clean-clone CI run on fd9afc8 the same case errs by 0.01%, and the largest error of
   the nine calibrations is 0.47%, at tt and 24 MHz.

DAC settling at the tune node at ff_hot
   The ``dac_step`` bench now times the itune node, which the tails follow, as well as
   the DAC's own current. The current settles within 50 ns at every corner, but at
   ff_hot the node takes 161 ns against the 150 ns wait, because the bp and lp
   common-mode loops are still moving 250 ns after a step and pull the node back
   through the tails. The same coupling is review case C5.

Operating point at ss_cold
   Every operating point of the biquad at ss_cold, and at tt with 1.62 V and -40 C,
   fails gmin and source stepping and falls back to a transient one. The same circuit
   converges at DC when started from the transient solution as a nodeset, so the
   solution exists and Newton's method does not reach it from the default start. No
   single group of nodesets (bias lines, common-mode lines, bp and lp) is enough, and
   removing any one block does not help. A 1 nS shunt on every node (``rshunt=1e9``)
   lets the biquad converge alone but not with the bias cell and DAC in the bench, and
   it moved net alpha by 0.05% at tt, so it was not kept. Still open.

   A later look on commit 5f8b311 (the ``tuning`` deck of the crossing run with the
   supply at 1.62 V, and copies that only solve the operating point at code 0) found
   that the bias cell alone converges, and so do the kit's inverters and the DAC with a
   1 nS shunt on the nodes that the removed blocks left open. The whole analog part
   without the buffer or without the mux still fails, so the failure comes with the
   biquad. With gmin left at 1e-7 S the whole circuit converges, and at 1e-8 S it does
   not. The transient solution differs from the DC one where a node is held only by
   leakage. The plates of the open band groups sit at about 0.47 V, where the start-up
   transient lifted them through their MIMs, against 0 V at DC. The silicon keeps them
   at 0 V too, because its switches ground the plates at code 0 and leave them there
   when they open. The open plates' drain junctions then carry less capacitance, and the
   ``.ac`` notch reads high by 0.09, 0.18 and 0.29% in bands 1, 2 and 3. Nodesets at 18
   nodes taken from the transient solution (bp, lp and sum, their common-mode lines,
   vip, vin, vcm and the core bias lines) let 35 of the deck's 41 codes converge at DC,
   in 1.7 minutes against 12.1, but the other 6 still fell back, so the deck read a step
   of 1.61% in place of 1.26%. Nodesets taken from one corner's solution are not a bench
   setting for every corner, and none was kept.
   The ``calibrate`` bench meets the same offset at ``ss_cold``: its calibration
   transient grounds the plates at code 0 and keeps them near 0 V as the bands open, but
   the ``.ac`` and the interferer transient at the kept code start from the transient
   operating point, so their notch error, depth and rejection in bands 1 to 3 include it.
   Neither ``.nodeset`` nor ``.ic`` on the plates reaches the transient fallback.

Net alpha over a band
   The ``biquad`` bench at tt gives net alpha from -1.40% to +3.79% over the ends of the
   four bands: it rises by 2.5 to 3% from the bottom to the top of each band and falls
   by about 0.8% from one band to the next at the same DAC code. Three attempts, each
   measured at the eight band ends at tt on a copy of the bench's deck:

   1. PMOS cascodes of the tuned cell lengthened from 0.35 to 0.5 um: every point falls
      by about 2.3% (-4.51% to +1.20%), and the rise over a band stays at about 2.5%.
   2. A poly resistor of about 40 Ohm in series with each fixed grounded MIM: every
      point rises by 0.6 to 1.7% (+0.04% to +4.46%); at ff_hot the same change moves
      -3.87% to +3.43% into -2.49% to +4.16%.
   3. The lead resistors of the floating capacitors cut to a tenth: less than 0.1%
      change, so the leads are not what sets alpha.

   The spread over a band comes with the tune current, not with w0, so a lead that
   tracks w0 alone cannot hold it. The rows ``biquad_alpha_low`` and
   ``biquad_alpha_high`` stay listed.

First drawn core
   The first drawing of the biquad core was clean in DRC and LVS, but its wiring added
   770 to 830 fF on bp, about 430 fF on lp and 230 fF on sum, with 126 fF from bpp to
   bpn and p and n not mirror images, so the extracted notch at tt fell from 20.2 to
   12.0 MHz. LVS also refused the ideal wire capacitors of the drawn cells, which were
   removed from their schematics.

Lead on the grounded capacitors
   A poly resistor of about 20 Ohm in series with each fixed grounded MIM was meant to
   centre net alpha at 20 MHz over the corners, since ff_hot, where the tails run at
   about half the current of tt, was lag-bound at -1.8%. In a whole sign-off run in the
   working tree, the live rejection at 20 MHz rose only from 33.1 to 33.9 dB at ff_hot
   and fell from 42.7 to 35.9 dB at tt, where the .ac depth fell to 39.6 dB. The
   resistors were taken out again. This was the fourth attempt on net alpha.

Tune current from the beta multiplier
   The DAC's reference is 2.25 times a threshold reference less 1.25 times the beta
   multiplier, so the tune current is 20% above tt at ss_cold and 43% below it at
   ff_hot. With the bands in place, a plain copy of the beta multiplier was tried, to
   keep the tails' overdrive, and so their linearity, the same at every corner. At
   ff_hot the cell's law then flattened so much that the ``tuning`` bench gave 17.7 to
   32.2 MHz with 4.5% overlap between bands, against 13.5 to 28.2 MHz and 17.8% with
   the threshold reference, which was kept.

More linear gm3 and gm4
   gm3 and gm4 at three times the base degeneration with six units, in place of twice
   with five, cut the interferer's cost at 20 MHz from about 4 dB to under 1 dB at
   tt and ff_hot (calibrate bench in a copy of the project). But the extra output
   conductance on bp and lp raised net alpha at tt, where the .ac depth fell to 33.5 dB
   and the live rejection to 32.9 dB, while ff_hot rose to 40.3 and 39.9 dB. The overlap
   between bands fell to 15.0% at tt, and power rose by 0.3 mW. Adding 0.4 um PMOS
   cascodes to pull alpha back down brought tt to 39.9 and 38.4 dB but ff_hot back to
   35.2 and 34.3 dB, with 12.3% overlap and the top of band 3 at 25.1 MHz. Neither was
   kept.

Resistor-loaded summer
   A summer whose cells each carry a share of a poly load, with no NMOS loads and the
   common mode set through a single tail, cut the output noise at tt from 467 to 378 uV
   and the summer's current by a quarter, and it met the passband at ss_cold (-0.25 dB
   at 5 MHz, -0.02 dB at 60 MHz). Its input pairs are three times wider for gm per
   current, and in a copy of the project the calibrated notch depth at 20 MHz fell from
   42.5 to 34.4 dB at tt and from 36.0 to 30.0 dB at ff_hot. The notch rows come first,
   so it was not taken, and the noise and 60 MHz passband rows stay listed. This is the
   fourth recorded attempt at the noise row.

Tuning step of the linear DAC
   With a base of 25 units and a step of one, the first whole code raised the tune
   current by 4% and w0 by about 1.1%, while a code at the top of the band moved w0 by
   about 0.4%. The ``tuning`` bench gave a largest step of 1.150% at tt and 1.260% at
   ff_hot, both at code 0 of band 0. A law whose step stays a fixed fraction of w0 needs
   a base of at least about 50 times its first step, and the same span of 3.54 in
   current to keep the overlap between bands. The DAC is now piecewise linear in eighths
   of the code: a base of 137 cells of 97 nA at tt, 2 cells a code in the first eighth
   and one cell more in each eighth after it, up to 9, and a half step of half the
   slope, whose share in the odd eighths is two cells in series (0.475 of a cell). The
   slope increments are groups of cells on ``c0`` to ``c2``, ``h`` and the lower eighth
   bits, which reach itune through a second switch on ``c3``, ``c4`` or ``c5``. The span
   stays 3.54, the code-0 and top currents within 0.6% of the linear DAC's at tt, and
   the ``dac`` bench is monotonic at the three corners and in the 8 samples of the
   mismatch run. The ``tuning`` bench now also measures the first code of every eighth
   in band 0, where the relative step is largest. On the schematic it gives 0.595% at tt
   (17.21% overlap, 12.99 to 27.40 MHz) and 0.622% at ff_hot (17.88%, 13.51 to 28.12
   MHz). In ``calibrate`` runs at tt the kept notch erred by 0.272% at 24 MHz and 0.084%
   at 16 MHz, against 0.475% and 0.219% before. This is the first recorded attempt at
   ``tuning_step``.

Tuning step at ss_cold
   At ss_cold w0 follows the tune current more steeply than at tt, and more so towards
   the top of a band. Band 0 spans 1.64 in w0 at ss_cold against 1.36 at tt, so even an
   ideal law averages 0.78% a code there. With the law of eighths (final netlist) the
   ``tuning`` bench at ss_cold gives steps in band 0 from 0.49% at code 0 to 1.14% at
   code 56, with 38.34% overlap and 11.15 to 28.25 MHz, on the schematic. The row's
   figure is 4.182% (4.350% before), because the half step at the top of band 2 fell to
   ngspice's transient operating point and reads as a jump from 24.18 to 24.68 MHz. The
   half steps at the top of bands 1 and 3 read backwards for the same reason. An earlier
   netlist with the same law gave 1.289%. A reference that moves the base against the
   steps cannot narrow the span at ss_cold alone, because both references of the bias
   cell move the same way from ss to ff, so a split that narrows ss_cold widens ff_hot
   as much. The row stays listed at ss_cold.

DAC settling with the cells of the law of eighths
   The first netlist of the law had unit cells of 97 nA on one gate line of about 20 pF,
   and the ``dac_step`` bench at ff_hot gave 489 ns against 161 ns before, with the DAC
   current itself 14% off at 100 ns. The switching kicked the gate line by up to 150 uV
   at the middle carry, and the line recovers with a time constant of 100 to 160 ns.
   Cascodes on every cell took the kick off the gate line, but a cascode bias stacked on
   the reference diode passed it back (444 ns). The cascode gate now comes from its own
   diode with 20 uA and 1.8 pF, the cells sit at about 0.25 V, and one switch serves up
   to five cells. At 10 uA in that diode the DAC current still took 198 ns at the middle
   carry at ff_hot. With 20 uA the DAC current settles within 52 ns at every corner, and
   the bench gave 169.3 ns at ff_hot, 68.1 ns at tt and 67.9 ns at ss_cold. The
   remaining time is the itune node near code 0 at ff_hot, where the bp and lp
   common-mode loops pull it past 0.1% of the step (peak 0.11%) at about 150 ns. This is
   the first recorded attempt at ``dac_settle``.

Tune current raised at ff_hot
   A DAC reference of 2.0 times the threshold reference less 1.0 times the beta
   multiplier, in place of 2.25 and 1.25, keeps tt and raises the tune current by 19% at
   ff_hot and lowers it by 5% at ss_cold. The ``dac_step`` bench gave 147.8 ns at
   ff_hot, but the ``tuning`` bench at ff_hot gave 15.69% overlap (against 17.90%) and
   14.23 MHz at the bottom of band 0, and the ``gm_tuned`` bench at ff_hot gave 11.2 mV
   of headroom against 26.8 mV. It was not kept. This is the second recorded attempt at
   ``dac_settle``.

Capacitor at the tune node
   About 0.3 pF of MIM from itune to vdd at the DAC output slows the itune edge enough
   that the common-mode loops' pull peaks at 0.078% of the step at ff_hot near code 0
   (0.088% with 0.2 pF, 0.11% without). The ``dac_step`` bench gave 125.7 ns at ff_hot,
   77.3 ns at tt and 71.8 ns at ss_cold, all on the schematic. With 1 pF the itune edge
   itself took 169 ns. This is the third recorded attempt at ``dac_settle``, and it was
   kept. The pull of the common-mode loops on itune (design review, case C5) is not
   removed, so the margin depends on its size.

Tuning range at the supply and temperature crossings
   The ``tuning`` bench at the ten crossings of 1.62 and 1.98 V with -40 and 85 C that
   are not sign-off corners (``make crossings_range`` on commit ab18735, extracted core,
   passives following the transistors) met both range rows at two of them. The bottom
   of band 0 lies at 19.83 MHz at ff, 1.98 V, -40 C and the top of band 3 at 18.61 MHz
   at ss, 1.62 V, 85 C, against 14.8 and 25.8. A calibration to 16 MHz at the first kept
   band 0, code 0 with the half step, 24.1% off the tone with 7.4 dB of depth, and one to
   24 MHz at the second kept the top code, 22.5% off with 5.6 dB. The cause is the DAC's
   reference, 2.25 times a threshold over poly less 1.25 times the beta multiplier. At
   a held code its output falls 2.2 times from -40 to 85 C (17.3 to 7.8 uA at code 0,
   tt, 1.62 V) and rises 15% from 1.62 to 1.98 V. Scratch decks that fed an ideal tune
   current into the core, not committed, showed the rest. At a fixed current the core's
   w0 still spans 1.80:1 over the twelve crossings (band 0 at 20 uA: 10.8 MHz at ss,
   1.62 V, 85 C to 19.5 MHz at ff, 1.98 V, -40 C), mostly from the poly and MIM
   corners, and it follows only the 0.26 power of the tune current. At ss, 1.98 V,
   85 C, band 3 tops out at 24.0 MHz at any current up to 110 uA, because the NMOS
   cascodes leave saturation. At a fixed temperature the reference does not fall from
   ff to ss. The sign-off corners hold only because they pair slow transistors with the
   cold end, where the reference's falling temperature curve makes up for them. Three
   attempts were run with the same ``tuning`` deck cut to the two range ends, at all
   twelve crossings. None was kept.

   1. The DAC reference taken from the beta multiplier alone. The bottom of the range at
      the four tt crossings then spans 11.4 to 13.5 MHz (1.18:1, against 1.63:1 before),
      and the top 25.2 to 28.7 MHz. The slow corners topped out at 20.7 to
      23.1 MHz, the fast ones started at 15.3 to 17.7 MHz, and ss_cold (21.0 MHz) and
      ff_hot (16.9 MHz) lost their range rows.
   2. A reference of 0.7 times the present one and 0.3 times the beta multiplier met 4 of
      the 12 crossings, as the present one does, and ss_cold's top fell to 25.4 MHz.
   3. The beta multiplier with a DAC base of 100 cells in place of 137, a current span of
      4.5 in place of 3.5. All four tt crossings were met (11.4 to 13.4 and 26.3 to
      30.2 MHz), but no slow or fast one, and ss_cold and ff_hot lost their rows.

   With the two range margins (1.74:1) and the 1.8:1 spread of the core at a fixed
   current, every crossing is held only by a range of about 3.1:1 at each corner,
   against 2.0 to 2.6:1 today. A reference that cancelled the temperature and supply
   terms exactly would still leave the process and passive spread at one temperature:
   at -40 C and 1.62 V the bottom of band 0 lies at 17.19 MHz with fast transistors and
   low passives and at 11.06 MHz with slow ones and high passives, with tune currents
   only 17% apart, so about 1.48:1 at a fixed current and a needed range of about
   2.6:1. The range that four bands of 64 codes can give is bounded by the project's
   step and overlap rows. One DAC sets w0 as about the 0.24 power of the tune current at
   tt and ff_hot and the 0.39 power at ss_cold (bands of 1.36 and 1.64 over the same
   3.54:1 of current). A step of at most 0.7% a code at the steepest corner allows a band
   of at most 1.007^64 = 1.56 there, so at most 1.56^(0.24/0.39) = 1.32 at tt. An
   overlap of 15% at tt then allows a band ratio of at most 1.32/1.15 = 1.14, and the
   range at tt is at most 1.14^3 x 1.32, about 2.0:1, which today's 2.09:1 at tt already
   reaches while ss_cold misses its step row. So no reference, DAC law or band sizing
   within four bands of 64 codes covers every crossing: that takes a transconductor whose
   gm follows the tune current by the same power at every corner (less degeneration,
   against the linearity that design review case C1 asks of gm3 and gm4), or more bands
   and so a wider code. The rows stay listed under ``crossing_range``.

Extracted core
--------------

Notch low on the extracted core
   The drawn core's wiring adds 189 fF to each bp net and 58 fF to each lp net, so with
   the drawing as it stood the whole-circuit calibration at tt and 20 MHz on the
   extracted core kept band 3, code 7 instead of band 2, code 17, near the bottom of a
   band, where net alpha is worst (depth 36.8 dB, live rejection 33.8 dB, against 42.5
   and 37.0 dB on the schematic). The fixed grounded MIMs were cut by the wiring of
   their own nets, to 21.8 um at bp and 23.3 um at lp. The ``tuning`` bench at tt on
   the extracted core then gave 12.76 to 26.70 MHz (13.01 to 27.43 on the schematic),
   and the calibration kept band 2, code 22, with 44.5 dB of depth and 41.4 dB of live
   rejection (runs of the ``calibrate`` bench in the working tree, tt, 20 MHz).

Passband of the extracted core
   The ``response`` bench on the extracted core gave -0.71 dB at 5 MHz at tt against
   -0.41 dB on the schematic, and -2.07 dB at ss_cold against the -2.0 limit, with the
   lp damping capacitors in place. The cause was not isolated. One candidate is the
   drawn summer's degeneration, thirteen strips of 0.35 um that the kit models apart
   from one resistor of the summed width. The sum load was lengthened from 30 to 30.5 um,
   and the same
   bench then gave -1.97 dB at 5 MHz and -2.19 dB at 60 MHz at ss_cold (working-tree
   runs on the extracted core).

Passband with the notch at 16 MHz
   The ``passband`` bench, which picks the code by the calibration's own phase criterion
   at each tone, gave -2.12 dB at 5 MHz and -2.01 dB at 60 MHz at ss_cold with the notch
   at 16 MHz, and -2.48 dB at 60 MHz with it at 24 MHz (circuits of 83d9cd8, extracted
   core), against -2.0 dB. A scratch deck of the analog part at band 1, code 32 (not
   committed, schematic) split the loss at 5 MHz: the summer gave +0.63, -0.74 and
   +0.77 dB at tt, ss_cold and ff_hot, the followers -0.69, -1.01 and -0.62 dB. Each
   summer side carried 137.7, 56.5 and 262 uA, 1.06, 0.72 and 1.27 times 13 copies of
   ib_core. The tails, 0.5 um long, sit at about 0.4 V of V_DS at ss_cold and 0.75 V at
   ff_hot, against a V_SG near 0.7 V on the ib_core diode, and their output conductance
   turns that into current. ib_core itself follows the beta multiplier, which keeps the
   lvt pair's gm near 1/R of the poly at every corner, but only if the mirror copies it.
   The gmf input pair sat 8.7, 37.7 and -28.9 mV above V_DSAT, at the edge of saturation
   as set by the spcas replica. Three attempts, schematic runs of the scratch deck and
   the ``biquad`` bench:

   1. Every ib_core mirror (diode, summer tails and replicas, and the fixed shares of
      the tuned cells' cascode bias) 20 um by 1 um in place of 10 by 0.5 um, and the
      spcas diode 0.5 um wide, which puts the input pair 83 to 87 mV above V_DSAT. The
      summer gain spread fell from 1.65 to 1.17 dB over the three corners, but net alpha
      at ff_hot rose from 4.02 to 5.31% at the band bottoms. The summer's two inputs sit
      at different common modes (vi from the mux, bp from its cmfb), and moving the pair
      out of the saturation edge moves gms against gmf. Not kept, because it worsens a
      listed row by more than a tenth. Drawn, the 20 um tails also broke Magic's
      latch-up rule LU.3 (P-diffusion more than 15 um from an N-tap).
   2. The same with the spcas diode 0.7 um wide (pair 24 to 43 mV above V_DSAT): net
      alpha 4.62% at ff_hot, 15% worse. Not kept.
   3. Every ib_core mirror 10 um by 1 um, which keeps the current density, and the spcas
      diode 0.8 um wide, which holds the pair where it was (14.4, 25.6 and -0.3 mV). The
      summer tails then carry 1.00, 0.88 and 1.05 times 13 copies of ib_core. Net alpha
      4.21% and 3.84% (4.02% and 3.78% before), the gm_tuned rows unchanged at their
      listed corners. Kept. On the extracted core the ``passband`` bench then gave
      -1.93 dB at 5 MHz at ss_cold (16 MHz), and every gain 0.3 to 0.5 dB lower at tt
      and ff_hot, because the tails now carry less there.

   The summer's load, whose value only sets the centre, is 4.7 kOhm (32.3 um) in place of
   4.4 kOhm, 0.46 dB more gain. The ``passband`` bench then gave -1.48 and -1.45 dB at
   5 and 60 MHz at ss_cold with the notch at 16 MHz, -1.24 and -1.91 dB at 24 MHz, and at
   most +0.30 dB (tt, 60 MHz, notch at 16 MHz). The ``response`` bench at 20 MHz gave
   -1.31 and -1.61 dB at ss_cold, output noise 491.1 uV at tt (482.2 before) and HD3
   -46.1 dBc at ss_cold (-46.6 before), all on the extracted core. The drawn core grew
   from 193,411 to 221,520 um2 with the longer devices.

Power over the limit on the extracted core
   The clean-clone CI runs on e20625d and b93a1fd gave 5.03 mW at tt with the notch at
   24 MHz, against 4.85 mW on the schematic before and the 5 mW limit. The extracted
   core's tuning range at tt is 12.73 to 26.64 MHz, about 3% below the schematic's 13.01
   to 27.43 MHz, so 24 MHz takes code 41 of band 3 and more tune current, and the DAC's
   own cascode bias draws about 20 uA. Drawing the fixed grounded MIMs smaller (20.7 and
   21.0 um) raised the range to 13.16 to 28.04 MHz at tt, but with the band then decided
   at code 2 it put the 20 MHz calibrations at band bottoms (failure above), and it was
   taken back before the band decision moved to code 6. The row was met at 4.91 mW in the
   clean-clone CI run on 9eb68d5, after the output buffer's bias moved to the threshold
   reference (Passband at the hot, high-supply crossings), whose copy in the buffer carries
   less at tt than the beta multiplier's did.

Passband at the hot, high-supply crossings
   ``make crossings_passband`` on 7c817e5 (extracted core, notch at 16, 20 and 24 MHz at
   the ten crossings that are not sign-off corners) gave +0.80 dB at 60 MHz at ss,
   1.98 V, 85 C and +0.64 dB at tt, 1.98 V, 85 C, both with the notch at 16 MHz, against
   +0.5. Over the corners the 60 MHz gain then spanned 2.74 dB, from -1.94 dB at ss_cold,
   more than the row's window of 2.5 dB, so the summer's load could not centre it. A
   scratch .ac of the analog part at tt, 1.98 V, 85 C (band 2, code 12 with the half
   step, not committed) split the rise from 5 to 60 MHz: the summer's feedforward path
   rose by 0.55 dB, the biquad's excess phase at 60 MHz added about 0.4 dB against an
   ideal notch, and the followers lost 0.26 dB. At ss_cold the followers lost 1.25 dB.
   The ``buffer`` bench showed why: the followers' sinks copied the beta multiplier,
   whose current spans 6.1 uA at ss_cold to 15.9 uA at ff_hot, so the buffer's bandwidth
   spanned 86 to 254 MHz and its input peaked into the sum node at the fast and hot
   corners (2.2 dB into a 4 kOhm source at tt, 1.98 V, 85 C against none at ss_cold).
   The buffer's sink now copies the threshold reference's NMOS, whose current spans only
   8.9 to 12.9 uA, and the summer's load is 4.5 kOhm (31 um) in place of 4.7 kOhm, which
   centres the passband in the narrower spread. The same target then gave -1.55 to
   +0.31 dB at the crossings, and the ``passband`` bench at tt, ss_cold and ff_hot -1.64
   to -0.11 dB, with the notch at 16, 20 and 24 MHz (working-tree runs on 80294c4 with
   the change, extracted core). The ``response`` bench on the same tree gave 476 and 471
   uV of output noise at ff_hot and tt (497 and 491 before) and left the notch figures
   unchanged. The buffer draws 30% less at ff_hot, and the clean-clone CI run on 9eb68d5
   gave 4.91 mW at tt with the notch at 24 MHz (5.02 before), which meets the power row.
   In that run the worst mismatch sample's notch depth was 28.8 dB (sample 2) against
   30.4 dB before, and ``tuning_step`` at ss_cold read 1.42% against 1.28%, at the top of
   band 0, where the half step falls to the transient operating point. Neither block
   changed is in the loop that sets w0, and the cause of the mismatch sample's change was
   not traced.

Interferer at the codes that bracket the tone
   At ff_hot a calibration to 20 MHz can keep either half step whose .ac notch lies just
   below or just above the tone. The ``bracket`` bench (extracted core, runs on 80294c4)
   rejects the 200 mVpp interferer by 33.6 dB at band 2, code 32 (notch 0.22% below,
   36.6 dB of depth) and by 36.3 dB a half step higher (0.07% above), and by 35.9 and
   38.5 dB at tt. Signed net alpha at those codes, the real part of the gain at the
   notch against the gain at 5 MHz in a scratch .ac, is -1.37% at ff_hot, +0.73% at
   tt and -0.33% at ss_cold, and the interferer moves the notch about 0.5% down. A
   scratch transient of the analog part at ff_hot, band 2, code 32 (not committed) put
   the bp phase against vi 12.9 mrad lower at 200 than at 20 mVpp, about 0.65% of w0,
   and the same with the gm3 and gm4 tail lines held by 1 nF, so the damping leads are
   not the path. On the schematic the same deck gave 11.8 mrad, and 2.3 mrad with gm3
   and gm4 fed through an ideal halving of their input swing at twice their units, so
   the cells' compression sets most of the shift. One attempt, on a copy with the
   extracted core redrawn each time:

   1. gm3 and gm4 at three times the base degeneration with seven units, the gm3 and
      gm4 tail-line resistors at 12.7 um, and gms's degeneration 1% longer than gmf's to
      centre net alpha between tt and ff_hot. Before the trims, with the notch's
      bands moved, the bracket rows held at all three corners (36.3 and 40.2 dB at
      ff_hot, 35.6 and 38.8 at tt, 35.3 and 39.4 at ss_cold), but the bottom of band 0
      rose to 14.92 MHz and the overlap fell to 13.2% at ff_hot. With the grounded and
      band capacitors resized to restore the range, net alpha rose by 4 to 7% over each
      band, against 2.5 to 3%, and alpha at 20 MHz spread over 3.35% between ff_hot and
      tt, which the summer's ratio moves alike at every corner. The rows then gave 33.5
      and 35.5 dB at ff_hot, 33.3 and 34.4 at tt and 34.4 and 37.3 at ss_cold, the
      output noise 505 uV at ff_hot, and ``alpha_range_ends`` 4.24% at tt. Not kept.

   Both terms had to move together: the cells' compression, at a linearity that keeps
   the tuning law, and the spread of net alpha between tt and ff_hot, which follows the
   tune current. The second attempt left the compression alone and took the spread:

   2. The 10 Ohm poly leads of the fixed grounded MIMs were replaced by PMOS devices of
      the tails' length in triode, gate on itune and source at vdd (47 fingers of 10 um),
      so that their resistance follows 1/gm of the tails. It grows where the tune current
      is low, at the bottom of a band and at ff_hot, as the cascodes' lag does. The lead
      added 4.4 to 6.2% of net alpha at 20 MHz, more at ff_hot than at tt, and a 14th gms
      unit at 1.07 times the degeneration takes the mean back. A shorter gms resistor
      alone had left 0.6% more at ss_cold than at ff_hot. Scratch .ac runs of the analog
      part (extracted core, not committed) put signed net alpha at the bracketing codes at
      -0.37% at ff_hot, +0.05% at tt and +0.23% at ss_cold, and net alpha at the 24 band
      ends within -1.7 to +1.5%, against -5.1 to +3.8% before. Leads of 0.75 and 1 um
      tracked the corners a little better but needed two to four times the gate area on
      itune, which slowed the DAC step. Kept; the figures of the rows are in the README.

Lead at zero drain-source voltage
   With the triode leads in place the ``tuning`` bench gave 0.705% for one code at the
   bottom of band 3 at ff_hot, against 0.42% before, and neighbouring half steps read
   0.84% and 0.12%. The same .ac deck moved the phase crossing at one code by 0.17% when
   only the solver's tolerances changed, and did not with a resistor in place of the
   lead, while every node voltage agreed to 1e-8 V. A lead carries no dc current, so its
   vds is a residue near 1e-12 V, and the small-signal solution at that point depends on
   the residue. Splitting each lead into two halves of opposite orientation did not
   help; an ideal 1 GOhm from each plate to vss, which sets vds near 2 uV, did. A sink of
   a few nA on each plate, a 0.42/8 um copy of the lead on the same gate line, now holds
   vds a few uV off zero, and the steps are regular again (0.405 to 0.418% at the bottom
   of band 3, scratch copy of the tuning deck; 0.60% worst in the tuning bench at
   ff_hot).

Start-up bench on the extracted core
   The clean-clone CI run on e20625d could not measure ``bias_startup``: the bench read
   the tune current from the core_bias diode by its schematic device name, which the
   extracted netlist does not carry. The bench now reads it at the DAC's base switch,
   which carries the whole tune current at code 0, and gave 2.88 us at tt and 3.59 us at
   ss_cold in the run on b93a1fd.

Extraction missing in a clean clone
   The first clean-clone CI run on the folded extraction stopped in ``make extracted``,
   because the core's own configuration named the folded netlist as its extraction, so
   ``signoff extract`` looked for the file that it was about to produce. The core's
   configuration now keeps Magic's netlist, and only the models configuration uses the
   folded one.

Extracted core too slow for the calibrations
   Magic writes each finger as its own transistor, about 1,150 in the core against
   about 330 instances in the schematic, and each is a full BSIM4 evaluation at every
   time point. One calibration at tt on Magic's netlist was stopped after 16.6
   CPU-minutes still inside its calibration transient, where the whole schematic run
   took 6.2 minutes. The models configuration now simulates Magic's extraction with
   the parallel fingers of each device folded into one instance with m (layout/fold.py,
   ``make extracted``), which signoff matches against the schematic before it is used.
   That run took 8.8 CPU-minutes, with the old capacitor sizes. About a thousand
   coupling capacitors below 0.1 fF, 38 fF of the core's 6.8 pF, cost about a fifth of
   the time, so they are moved to ground at both ends. The ``tuning`` bench at tt took
   151 CPU-seconds on the schematic, 215 on the folded netlist and 181 with the small
   couplings moved, and the last two agree to 2 kHz.

Net alpha under mismatch
   In the ``biquad`` bench at tt with the eight mismatch samples (schematic), net alpha
   at the bottom of band 0 spread from 0.56% to 8.97% against 1.12% without mismatch,
   almost every sample above it. To find the source, the mismatch of one cell at a time
   was switched off in a copy by giving its devices a very large ``mult``, which the
   kit's models use only in their mismatch terms. Without mismatch in gm_tuned or in
   gm_sum the spread barely changed (sample 3 stayed at 8.2% and 9.9%). Without
   mismatch in core_bias it fell to -0.25% to 3.26%, and sample 3 fell from 8.95% to
   1.69%. The load replicas of core_bias alone (the devices that set nload and snload)
   take sample 3 to 3.08%, and its small cascode-bias diodes and sinks alone to 7.16%.
   At the operating point of sample 3 the tuned cells carry 11 to 17% more tail current
   than without mismatch while the summer's cells carry the same, so the bias lines of
   the tuned cells and of the summer move apart, and net alpha follows the tuned cells'
   operating point as it does over a band. Without mismatch, widening the tuned cells'
   load replica by 3% moved net alpha by -1.6% at every band end, while the same change
   in the summer's replica moved it by less than 0.03%. The tuned cells' gm/go is only
   41 to 46 dB (``gm_tuned_gm_go``), so their output loss is a large term of net alpha,
   balanced against the cascodes' lag, and a replica error that shifts current between
   the long loads and the short common-mode devices shifts that loss. This is the main
   cause of the ``notch_depth_mismatch`` misses. The fix is the gm/go of the plan, with
   the lead on the capacitors carrying the lag alone; it needs the tuned cell and its
   drawing redone and is not done yet.

   One attempt was measured on a copy (``biquad`` bench, tt, schematic, without
   mismatch): the common-mode devices of the tuned and summer cells and the CMFB diodes
   that feed them lengthened from 0.5 to 2 um at four times the width, to take the short
   devices' output conductance out of the loss. Net alpha rose by 2.6% at every band end
   (1.12% to 3.99% at the bottom of band 0), and the 3% replica change still moved it by
   -1.75%, so the short common-mode devices are not the path. Not kept.

Benches over their minutes at ss_cold
   A clean-clone CI run on an idle 8-core machine of this kind failed because the
   ``response`` and ``tuning`` benches at ss_cold ran past their ``minutes`` (20 and 30).
   The minutes had been set near the runs seen on a lightly loaded machine, and at
   ss_cold every operating point falls back to ngspice's transient solution, which makes
   those runs the longest and the most host-dependent. Each bench's ``minutes`` is now at
   least twice the longest run seen in any recorded run, CI or crossing (README, CPU), and
   the bench plumbing sets no wall-clock stop of its own.

Pending row left after its row was met
   The project's CI run on the commits up to 93c10b1 failed because
   ``hopin:spec:passband_60mhz`` still stood in ``signoff/pending`` with nothing failing
   under it: the summer's L = 1 um mirrors had met the 60 MHz row at every corner.
   signoff fails a pending row under which nothing fails, so the row was removed (commit
   20a1469). A pending row is now checked against the run that a circuit change is judged
   by before that change is committed.

   The same slip recurred on 9eb68d5: the output buffer's new bias carries a little less at
   tt, the power row was met at 4.91 mW, and the clean-clone CI run failed on
   ``hopin:spec:power``, which still stood. The circuit change had been judged by
   crossing and passband runs, which do not measure power. The row was removed (fd378c7).

Crossing corner list with a space
   ``make crossings_passband`` stopped at once, because the Makefile's list of the ten
   crossing corners was written on a continued line, which make joins with a space, so
   ``signoff sim`` took the second half as stray arguments. ``make crossings_range`` had
   the same list. The list is now built from two one-word variables.

Nitride cut short of the resistor contacts
   Rule licon.15 of the kit's rule manual asks the nitride poly cut to enclose each
   contact on poly by 0.1 um. The kit's KLayout deck, which signoff's DRC runs, does not
   carry that rule, and it passed the drawn core while 86 contacts were enclosed by only
   95 nm. They were the contact slots at the second head of every high-sheet poly strip,
   which ran to the strip's very end, where the cut stops 95 nm beyond the poly. The
   slots now stop 80 nm short of the end, as at the first head, and the cut encloses them
   by 175 nm. Magic's extraction is the same as before. ``tests/test_layout.py`` checks
   the rule on the drawn core in ``make test``.

Model and logic
---------------

Model notch following gm alone
   The first ``model`` bench took w0 of each band from its notch at code 0 and moved it
   with gm of a w0 unit, measured alone. At tt and ff_hot the model's notch then lay 0.6%
   to 1.5% above the transistors' at the model's codes, against 0.5%, and the error grew
   with the code (at tt, w0 rose 1.209 times from code 0 to kept value 79 of band 3 while
   gm rose 1.228 times). The load on bp and lp grows with the tune current, so w0 follows
   gm to a power of about 0.93. The bench now takes that power from the notch at both
   ends of band 0, and the model's capacitance follows from it. The agreement became
   0.21% at tt, 0.39% at ss_cold and 0.25% at ff_hot in runs on the working tree.

Code steps with the transconductors in place
   The first ``model`` bench stepped the DAC through its 128 kept values with the tuned
   units on the tune line, in one .ac each and then in a DC sweep of the code. Every step
   needed ngspice's gmin stepping, and the runs took 48 to 54 s at tt. The cells see the
   DAC only through the tune line, so the code is now swept with the DAC and the core's
   tune diode alone, and the units are swept over a forced tune line at 25 levels, with
   gm at each kept value from a cubic through the four nearest levels. The two ways agree
   within 4e-7 of gm. The gain was smaller than hoped (43 s at tt on a loaded machine),
   because the DAC's own code steps still need gmin stepping.

Calibration under opposite 3-sigma limiter offsets
   ``fsm_bench`` listed 8 misses of 102 cases on the model's synthetic parameters, all with
   +2 mV on one limiter and -2 mV on the other. The FSM kept the mean of two codes, which
   is the code of the tone only where w0 is exponential in the code between them, and the
   law of eighths raises its slope by one cell a code at every eighth. Two searches that
   ended on either side of such a step lay low by up to 0.3% beyond half a step.

   1. The mean taken in DAC current: each search's crossing at its code with the half step,
      and the kept value the one whose current lies nearest the mean of the two, by the law
      of eighths. ``fsm_bench`` then gave 55 misses, all high by 0.45 to 0.85%. w0 follows
      about the 0.3 power of the current, so the arithmetic mean of two currents 20% either
      side of the tone's lies above it. Not kept.
   2. The mean taken in the log of the DAC current, from a table of 128 entries in units of
      1e-4 neper that the FSM builds at elaboration, read twice a cycle by a 7-step binary
      search after the limiters are released (282 cycles in place of 275). A limiter offset
      moves the two searches by the same ratio of w0, so the geometric mean of their
      currents is the tone's for any power law. Every case at q = 1 is met, the worst
      within 0.25% of the tone. The two reads a cycle and the 14-bit entries tripled the
      FSM's cell area (9,335 um2 against 3,179 in a Yosys and ABC mapping at tt), and the
      flow's detailed routing was still at about 2,900 violations when the ``fsm_flow``
      bench ran out of its 15 minutes, with eight simulations sharing the machine. Not kept.
   3. The same mean with one read a cycle of a table of 12-bit entries in 1/2048 of a
      neper: the two crossings, the binary search for the highest value at or below the
      mean, and a last step to the next value where the mean lies nearer to it (285
      cycles). ``fsm_bench`` keeps the same codes as in attempt 2, at 7,247 um2. Kept.

   At q = 0 each search moves by about 12% of w0, and where the two band choices differ
   the direct search of the lower band can stop at code 63. The 20 MHz tone there keeps
   band 1, code 45 with the half step, 1.358% low, and ``logic_bench`` stays listed.

Budget table behind the core
   ``make budget`` on commit 5e13bee stopped at its own check of the small-signal
   transient against ``.ac``: the two disagreed on the bp phase at 20 MHz by 0.59 mrad,
   against the 0.5 mrad that the bench accepts, at the fixed code 146 that the bench
   takes from an earlier calibration. The transient runs at the default tolerances, and
   the grounded leads now sit a few uV from zero drain-source voltage. The cause was not
   run down, so ``doc/budget.rst`` still comes from commit 092ea89, before the grounded
   leads and the 14th gms unit. The bench's compression runs now model gms as its own
   cell (14 units at 1.07 times the degeneration) in place of a copy of gmf, but they
   have not run since.
