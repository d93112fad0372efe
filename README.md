# HOPIN

HOPIN is a self-calibrating, fully differential second-order Gm-C notch filter for SKY130. It sits in the receive path of a wireline transceiver and removes narrowband ingress at a programmed frequency from 16 to 24 MHz before the ADC. On `cal_start` it locks its notch to a reference tone by phase comparison: a D flip-flop compares the limited filter input with the limited bandpass node, whose phase crosses zero at the notch. A calibration FSM first chooses one of four capacitor bands (`code[7:6]`) in both limiter orientations, then binary-searches the 6-bit DAC code (`code[5:0]`) inside that band twice, with the limiter inputs swapped, and keeps the mean.

```
in_p/n ---[AC]--+                     +---------------------------------------------+
                +-- mux -- vi --------+-> gm1 --> bp --> gm3 --> lp                 |
tone_p/n -[AC, -16 dB]-+              |          ^ gm2        |                     |
                                      |          +---- gm4 <--+                     |
                                      +-> gmf --> sum <-- gms <-- bp                |
                                      |           R load                            |
                                      +-- biquad ---------------------------------- +
                                                  sum --> PMOS followers --> out_p/n
vi, bp --> taps --[AC]--> swap --> limiter A (D), limiter B (clock) --> DFF --> pd
pd --> FSM (clk, enable, cal_start) --> code[7:6] --> switched MIM groups at bp and lp
                                    --> code[5:0], half step --> 6-bit DAC --> gm tails
```

## Results

<!-- results: written by scripts/results.py -->

From the clean-clone CI run of 24 December 2026 on commit fb0a9cd. A figure marked extracted core comes from a bench that simulates the biquad core from its extracted layout and every other block from its schematic; a figure marked schematic comes from schematics alone. The model's figures come from the real-number model with its parameters from block runs, compared with the extracted core; the logic's come from the FSM in Icarus, around the model, or through the OpenROAD flow. The Status column is signoff's own wording, which reads "on the schematic" for the extracted-core figures as well; the Source column gives the netlists that the figure came from.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| notch depth at 20 MHz after calibration, Q = 1 | at least 35 | 41.909 | dB | ss_cold ftone=20000000.0 | 41.909 | 47.139 | met on the schematic | extracted core |
| notch depth at 20 MHz after calibration, mismatch run | at least 35 | 28.028 | dB | tt ftone=20000000.0 sample 6 | 28.028 | 48.843 | missed on the schematic | extracted core |
| calibrated notch frequency against the tone, magnitude of the error | at most 0.5 | 0.43448 | % | ss_cold ftone=24000000.0 | 0.07168 | 0.43448 | met on the schematic | extracted core |
| passband gain at 5 MHz, notch calibrated to 20 MHz | at least -2, at most 0.5 | -1.5076 | dB | ss_cold ftone=20000000.0 | -1.5076 | -0.77547 | met on the schematic | extracted core |
| passband gain at 60 MHz, notch calibrated to 20 MHz | at least -2, at most 0.5 | -1.5318 | dB | ss_cold ftone=20000000.0 | -1.5318 | -0.4194 | met on the schematic | extracted core |
| HD3 for 200 mVpp differential at 5 MHz | at most -40 | -46.54 | dBc | ss_cold ftone=20000000.0 | -53.009 | -46.54 | met on the schematic | extracted core |
| output noise, differential, 1 to 60 MHz, from .noise | at most 400 | 481.66 | uV | ff_hot ftone=20000000.0 | 369.45 | 481.66 | missed on the schematic | extracted core |
| cal_start to cal_done, in 40 MHz clock cycles, logic in d_cosim | at most 300 | 285 | cycles | tt ftone=16000000.0 | 285 | 285 | met on the schematic | extracted core |
| supply power, notch at 24 MHz, calibration idle | at most 5 | 4.9823 | mW | tt ftone=24000000.0 | 4.9823 | 4.9823 | met on the schematic | extracted core |
| notch depth at 20 MHz, stretch goal | at least 45 | 41.909 | dB | ss_cold ftone=20000000.0 | 41.909 | 47.139 | missed on the schematic (stretch) | extracted core |
| IM3 for tones at 5 and 5.5 MHz, model estimate | no limit | -55.625 | dBc | tt | -60.158 | -49.437 | measured on the schematic (stretch) | model and extracted core |
| model against transistors, calibrated notch frequency | at most 0.5 | 0.37371 | % | ss_cold | 0.2307 | 0.37371 | met on the schematic | model and extracted core |
| whole circuit on transistors, calibrated, rejects a 20 MHz tone in transient | at least 35 | 49.385 | dB | tt ftone=20000000.0 | 49.385 | 49.385 | met on the schematic | extracted core |
| whole circuit on transistors, calibrated, rejects a 20 MHz tone in transient | at least 35 | 40.508 | dB | ff_hot ftone=20000000.0 | 40.508 | 53.101 | met on the schematic | extracted core |
| least phase margin of every feedback amplifier loop | at least 45 | 62.235 | deg | tt | 62.235 | 83.135 | met on the schematic | extracted core |
| self-biased blocks from zero current to settled, after supply and enable | at most 5 | 3.6295 | us | ss_cold | 2.37 | 3.6295 | met on the schematic | extracted core |
| self-checking bench of the calibration logic around the model | at most 0 | 1 |  | tt | 1 | 1 | missed | logic and model |
| outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | logic |
| routing and DRC violations of the calibration logic | at most 0 | 0 |  | tt | 0 | 0 | met | routed logic |
| setup slack at the slow corner with a 5% derate | at least 0 | 4.5932 | ns | tt | 4.5932 | 4.5932 | met | routed logic |
| hold slack at the slow corner with a 5% derate | at least 0 | 0.08 | ns | tt | 0.08 | 0.08 | met | routed logic |
| setup slack at the fast corner with a 5% derate | at least 0 | 19.439 | ns | tt | 19.439 | 19.439 | met | routed logic |
| hold slack at the fast corner with a 5% derate | at least 0 | 0.1057 | ns | tt | 0.1057 | 0.1057 | met | routed logic |
| least V_DS - V_DSAT of a tuned cell's stacked devices, 100 mV of signal | at least 50 | 15.622 | mV | ss_cold | 15.622 | 38.392 | missed on the schematic | schematic |
| HD3 of a tuned cell at 100 mV peak, mid code | at most -50 | -51.238 | dBc | ff_hot | -52.833 | -51.238 | met on the schematic | schematic |
| gm at the calibration amplitude against small-signal gm, mid code | at least -0.05, at most 0.05 | -0.07095 | % | ss_cold | -0.07095 | -0.054907 | missed on the schematic | schematic |
| gm/go of a tuned cell at the top code | at least 62 | 40.36 | dB | ff_hot | 40.36 | 46.318 | missed on the schematic | schematic |
| net alpha of the biquad at the bottom of every band, the worst band | at most 0.4 | 1.6282 | % | ff_hot | 0.85484 | 1.6282 | missed on the schematic | extracted core |
| net alpha of the biquad at the top of every band with the half step, the worst band | at most 0.4 | 1.6021 | % | ff_hot | 0.83375 | 1.6021 | missed on the schematic | extracted core |
| least V_DS - V_DSAT of the follower stack, 100 mV of signal | at least 50 | 243.46 | mV | ss_cold | 243.46 | 469.17 | met on the schematic | schematic |
| DAC output rises with every code and half step | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | schematic |
| DAC output rises with every code and half step, in every sample of the mismatch run | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic | schematic |
| a DAC step into the biquad settles to 0.1% within the FSM's 6-cycle wait | at most 150 | 391.8 | ns | ss_cold | 215.74 | 391.8 | missed on the schematic | extracted core |
| passband gain at 5 MHz, notch calibrated to 16 and to 24 MHz | at least -2, at most 0.5 | -1.6462 | dB | ss_cold ftone=16000000.0 | -1.6462 | -0.73889 | met on the schematic | extracted core |
| passband gain at 60 MHz, notch calibrated to 16 and to 24 MHz | at least -2, at most 0.5 | -1.7485 | dB | ss_cold ftone=24000000.0 | -1.7485 | -0.24053 | met on the schematic | extracted core |
| interferer at 20 MHz, kept value whose .ac notch lies at or just below the tone | at least 35 | 35.506 | dB | tt ftone=20000000.0 | 35.506 | 39.843 | met on the schematic | extracted core |
| interferer at 20 MHz, kept value whose .ac notch lies just above the tone | at least 35 | 37.526 | dB | tt ftone=20000000.0 | 37.526 | 53.113 | met on the schematic | extracted core |
| deselected tone input at vi, 60 MHz | at least 60 | 139.82 | dB | ff_hot | 139.82 | 187.93 | met on the schematic | schematic |
| deselected signal input at vi, 60 MHz | at least 60 | 139.43 | dB | ff_hot | 139.43 | 158.52 | met on the schematic | schematic |
| change of the limiter path's load on bp between calibration and normal operation | at least -1.2, at most 1.2 | -0.10078 | fF | ff_hot | -0.10078 | -0.082293 | met on the schematic | schematic |
| rms frequency error of one phase decision from circuit noise, after the vote, 16 MHz | at most 0.1 | 0.46103 | % | ff_hot | 0.39086 | 0.46103 | missed on the schematic | extracted core |
| notch frequency at the bottom of band 0: one search's 3-sigma offset and a step below 16 MHz | at most 14.8 | 12.912 | MHz | ff_hot | 11.047 | 12.912 | met on the schematic | extracted core |
| notch frequency at the top of band 3 with the half step: one search's 3-sigma offset and a step above 24 MHz | at least 25.8 | 26.184 | MHz | ff_hot | 26.184 | 28.341 | met on the schematic | extracted core |
| least overlap of a band's top over the next band's bottom: twice one search's 3-sigma limiter offset | at least 15 | 16.879 | % | ff_hot | 16.879 | 40.919 | met on the schematic | extracted core |
| largest step of w0 per whole code inside a band: the mean of A and B errs by up to half of it | at most 0.7 | 1.2557 | % | ss_cold | 0.58552 | 1.2557 | missed on the schematic | extracted core |

<!-- end of results -->

The calibrated notch frequency (`notch_frequency`) is met in noiseless transients only, because ngspice's devices are silent in transient. With the decision noise that `signoff/pending` lists (0.38 to 0.45% rms a phase decision), some calibrations keep a notch more than 0.5% from the tone at every corner. The rejection rows (`function`, `function_typical`) and design review case C1 measure a 200 mVpp differential interferer alone at the tone. A passband signal present at the same time lowers the rejection: at ss_cold, with the notch calibrated to 16 MHz, a 100 mVpp differential 5 MHz signal beside the interferer left 39.5 dB against 41.3 dB with the interferer alone (two 3 us transients of the analog part at that calibration's kept code, band 2, code 14, biquad core extracted, circuits of commit 5921d18, each gain fitted over the last microsecond and taken against the 5 MHz gain from .ac; the deck is a scratch copy of the calibrate bench's rejection deck and is not committed). The rejection then still meets 35 dB there, but by less.

A calibration may keep either of the two kept values whose .ac notches lie just below and just above 20 MHz, so the rows `rejection_bracket_below` and `rejection_bracket_above` judge the interferer at both. Their bench, `bracket`, starts from the value that the FSM's phase criterion picks by .ac and moves one half step at a time, with an 801-point sweep over 2% either side of the tone at each value, until one notch lies at or below the tone and the next one above it, and it fails if that would leave the band. In the run named above it gave 36.2 and 40.5 dB at ff_hot (band 2, code 32 with the half step and code 33, .ac notches 0.15% below and 0.12% above the tone, 46.1 and 47.1 dB of depth), 35.5 and 37.5 dB at tt (band 3, code 6 with the half step and code 7) and 39.8 and 53.1 dB at ss_cold. The interferer moves the notch about 0.5% down, so the value below the tone sets the row, and what holds it is the small net alpha there, which the grounded leads give by following the cascodes' lag (datasheet, Blocks).

The drawn core's own configuration (`signoff/biquad.toml`) in the same run: Magic and KLayout DRC clean, an LVS match, 309,694 um2, and 8.26 pF of wiring capacitance in all from the extraction. Its row, net alpha of the extracted core (Magic's netlist as it is) with the bias cell and DAC from their schematics at the bottom of band 0 and the top of band 3, gave 1.37 to 1.63% over the three corners, worst at ff_hot, against 0.4% (listed). The extracted notch at the bottom of band 0 lies at 12.65 MHz at tt (`tuning` bench). The fixed grounded MIMs are drawn smaller than they would be without wiring, by the wiring capacitance of their own nets (about 0.20 pF on each bp net and 0.07 pF on each lp net, summed from the extraction), and by the damping pairs as well.

## Set-up

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and the Icarus `d_cosim` bridge, Icarus Verilog, Python 3 with NumPy and pytest, KLayout's Python module (`$PYTHON_EXE`, or the `klayout` package from PyPI), Magic and Netgen, Yosys (with its built-in slang front end), OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` for the logic, and the `signoff` command, which runs every bench at every corner and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`.

Run the main job, a whole-circuit calibration at the typical corner to a 20 MHz tone, which prints the code, the notch error and the depth:

    make calibrate

Run the tests, as CI does (measurement code, the model's run top and the drawn core's nitride cut in Python, and the FSM's self-check and the model's known-answer check in Icarus):

    make test

`make bench BENCH=name CORNER=ss_cold` runs any bench at one corner (`FTONE=24e6` sets the tone for `calibrate`, `response` and `bracket`), and `make signoff` runs the whole sign-off of the models configuration. `make layout` draws the biquad core into `build/layout/biquad.gds` (never committed), which `signoff/biquad.toml` checks with Magic DRC, KLayout DRC and netgen LVS. The kit's KLayout deck does not carry rule licon.15 of the kit's rule manual (the nitride poly cut encloses each contact on poly by 0.1 um), so `tests/test_layout.py` draws the core in memory and checks that rule alone, in `make test`. `make extracted` then has signoff extract it with Magic and folds the result with `layout/fold.py` into `build/extracted/biquad_folded.spice`: the parallel fingers of each device become one instance with `m`, and couplings under 0.1 fF move to ground at both ends. The models configuration simulates the core from that netlist, and signoff matches it against the schematic before every run. The core's own configuration simulates Magic's netlist as it is. The targets that simulate build it first. CI (`.ci/run`) installs the Python packages, runs `make test`, builds the layout and its extraction, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. `make plots` (which installs matplotlib) redraws the datasheet's plots, and `make layout_png` the layout picture.

`make fsm_flow` takes the calibration FSM through the stock sky130hd flow of OpenROAD-flow-scripts (`flow/fsm/config.mk` and `flow/fsm/constraint.sdc`) into `build/fsm_flow`. It then loads the final database in OpenSTA twice, once with the slow Liberty (ss, 1.60 V, -40 C) and once with the fast one (ff, 1.95 V, 100 C), each with a 5% derate, and prints the detailed router's final violations with the antenna nets and the worst setup and hold slack at each corner. The flow itself repairs both corners, hold with a 0.1 ns margin. In sign-off the same script is the `fsm_flow` bench, which runs once rather than at each corner.

The calibration FSM also runs inside a real-number model of the biquad, limiters and phase detector in Icarus (`model/`, described in `doc/model.rst`). `make fsm_bench` runs the logic bench around the model and `make fsm_reset` the reset test, both on the model's synthetic parameter file, and signoff runs them as the benches `fsm_bench` and `fsm_reset`. `make model_calibrate FTONE=20e6`, `make model_im3 CODE=153 HALF=1` and `make model_linearity` run the model's three modes on the file that `PARAMS` names (the synthetic one unless set). The `model` bench takes the model's parameters from block runs at each sign-off corner (gm of the tuned units against the code, their cubic terms, the notch of each band, the limiter paths' delays and offsets; `doc/model.rst`, Parameters from block runs), calibrates the model at 16, 20 and 24 MHz and compares the model's notch with the transistors' at the same codes (row `model_agreement`). It also prints `im3_dbc`, the model's estimate of IM3 for two 100 mVpp tones at 5 and 5.5 MHz, which is a model figure and not a transistor one. `make bench BENCH=model CORNER=tt` runs it, and the run folder's `parameters.txt` can be handed to the make targets above as `PARAMS`.

Five targets run outside CI: `make budget` writes the core budget table (`doc/budget.rst`) from a run at tt, `make crossings` runs each block's bench and a common-mode kick (`cm_kick`) at the crossing corners of `benches/crossings.toml`, `make crossings_range` runs the tuning range at every crossing of the supply and temperature ends and a calibration at each range end, `make crossings_passband` runs the passband gains there with the notch at 16, 20 and 24 MHz, and `make range_end_mismatch` runs mismatch calibrations at 24 MHz at ss_cold and 16 MHz at ff_hot. The last four are recorded in `doc/crossings.rst`.

## CPU

One whole-circuit calibration at tt and 20 MHz (`make calibrate`) took 8.4 CPU-minutes on the extracted core in a run made while two other calibrations shared the machine, against 6.2 on the schematic. Its calibration transient resolves the flip-flop's edges with `trtol = 1` and a 1 ns step limit, and it stops when `cal_done` rises, 285 clock cycles after `cal_start`. The 200 mVpp interferer and the idle current come from a second, ordinary transient of the analog part at the kept code, and both transients use KLU. The 40 MHz clock pin is driven by a full-swing sine, because the pin feeds only the FSM's receiver in d_cosim and a pulse source's breakpoints cost half the run.

The bench plumbing (`hopin/bench.py`) kills an ngspice run that uses no CPU for 60 s, as a d_cosim run whose Icarus image could not be opened did, and starts it again, at most twice, reporting each restart in the run's `command.log`. A restarted run's time in the table includes the 60 s.

The table gives each bench's time in the sign-off run named in it. Each run is one single-threaded process in its own folder, timed from the first file that it writes to the last (`scripts/cpu.py`), with up to eight runs side by side on 8 cores, so a run takes longer there than alone, and the column sums to more than the CPU time that the run measured.

The calibrate runs are the largest share. Since the models configuration simulates the drawn core from its extraction, every bench that instantiates the biquad costs more than on the schematic, although the extraction is folded: on Magic's netlist as it is, with each finger a transistor of its own, one calibration was stopped after 16.6 CPU-minutes still inside its calibration transient. At ss_cold every operating point of the analog part falls back to ngspice's transient solution (design review, case C5), which makes those runs the slowest.

The whole .ci/run on the commit named below took 267.0 CPU-minutes and 50 minutes on 8 cores, over the 180 allowed (listed as `ci_cpu`), and its longest calibrate run 7.3 minutes, over the 6 budgeted (listed as `calibrate_cpu`). The runs on e632b1e and d6c08cb, with the same circuits and logic, took 255.7 and 285.0 CPU-minutes and 48 minutes each, with 7.2 and 9.6 minutes for their longest calibrate runs. The run on 9993989, with the same analog circuits and the FSM before its mean in log current, took 353.3 CPU-minutes and 68 minutes, with 10.1 minutes for its longest calibrate run and 43.2, 42.9 and 24.0 CPU-minutes in the `tuning`, `stability` and `bracket` benches against 25.6, 31.8 and 13.0 here, so the host and its load move the figure by a fifth or more. The same benches took 303.2 CPU-minutes on fd378c7, 357.1 on 9eb68d5, 235.1 on 758dd9a, 244.8 on fb12a4f, 232.6 on 93c10b1 and 265.9 on b93a1fd on machines of this kind. On a 2-core machine such a run would need well over two hours, past the two hours that CI allows. Each bench's `minutes` in `signoff/hopin.toml` is at least twice its longest run in these runs and in the crossing runs (`doc/crossings.rst`): calibrate 90 for 12.2, tuning 90 for 29.3, stability 90 for 27.5, response and passband 60 for 12.4, bracket 40 for 12.7, model 30 for 9.4, fsm_flow 25 for 9.9, fsm_bench 5 and fsm_reset 2 for under 1.2 minutes, and the default 30 for the rest of the CI benches, whose longest run is under 6 minutes. The bench plumbing sets no wall-clock stop of its own. The drawn core's configuration (`signoff/biquad.toml`) adds its DRC, LVS and extraction (about 35 s) and the `biquad` bench on the extracted core at the two ends of the range (about 2.5 minutes at three corners).

<!-- cpu: written by scripts/cpu.py -->

From the clean-clone CI run on commit fb0a9cd, whose .ci/run took 267.0 CPU-minutes (user and system) and 50 minutes on 8 cores.

| Bench | Runs | Longest run, min | All runs, CPU-min |
|---|---|---|---|
| biquad | 3 | 1.8 | 3.1 |
| bp_load | 3 | 1.2 | 3.6 |
| bracket | 3 | 6.8 | 13.0 |
| buffer | 3 | 0.1 | 0.2 |
| calibrate | 17 | 7.3 | 107.8 |
| dac | 11 | 1.1 | 6.4 |
| dac_step | 3 | 1.2 | 2.2 |
| decision_noise | 3 | 2.5 | 4.0 |
| fsm_bench | 1 | 1.0 | 1.0 |
| fsm_flow | 1 | 9.9 | 9.9 |
| fsm_reset | 1 | 0.0 | 0.0 |
| gm_tuned | 3 | 0.9 | 2.4 |
| model | 3 | 7.4 | 12.2 |
| mux | 3 | 0.0 | 0.0 |
| passband | 6 | 5.6 | 18.4 |
| response | 3 | 7.3 | 14.2 |
| stability | 3 | 18.5 | 31.8 |
| startup | 3 | 0.2 | 0.6 |
| tuning | 3 | 18.2 | 25.6 |
| all | 76 | | 256.6 |

<!-- end of cpu -->

## Layout of the project

| Folder | Content |
|---|---|
| `cells/` | one SPICE subcircuit a block; `biquad`, `hopin_analog` and `hopin` are parents |
| `layout/` | the klayout.db script that draws the biquad core, and the folding of its extraction |
| `rtl/` | the calibration FSM in SystemVerilog |
| `model/` | the real-number model around the FSM and its run top |
| `benches/` | ngspice decks and the command benches `calibrate`, `response`, `bracket`, `model` and `fsm_flow` |
| `hopin/` | bench plumbing and the measurement code (tone fits, notch search, cycle counts, limiter path timing, flow and timing reports) |
| `flow/` | the OpenROAD flow configuration and constraints of the calibration FSM |
| `tests/` | tests of the measurement code, the model and the drawn core's nitride cut, the FSM's Icarus self-check, and the logic bench and reset test around the model |
| `signoff/` | the sign-off configurations (the models configuration of the whole circuit and the analog configuration of the drawn core), the locked limits and the pending list |
| `doc/` | datasheet, design review, failure log, core budget table, crossing runs and the model |
