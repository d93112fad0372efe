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
   above the 15 mV the limiter needs.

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
