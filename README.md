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

From the clean-clone CI run of 21 December 2026 on commit 9ad3c62 (.ci/run, signoff run of both configurations, SIGNOFF OPEN in each; the later commit changes only this README, the datasheet's plots, one review row and the wording of one row of the pending list). Every figure comes from the schematic, because the models configuration simulates the drawn core from its schematic too.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| notch depth at 20 MHz after calibration, Q = 1 | at least 35 | 36.041 | dB | ff_hot ftone=20000000.0 | 36.041 | 54.048 | met on the schematic | schematic |
| notch depth at 20 MHz after calibration, mismatch run | at least 35 | 26.887 | dB | tt ftone=20000000.0 sample 8 | 26.887 | 39.175 | missed on the schematic | schematic |
| calibrated notch frequency against the tone, magnitude of the error | at most 0.5 | 0.47452 | % | tt ftone=24000000.0 | 0.013825 | 0.47452 | met on the schematic | schematic |
| passband gain at 5 MHz, notch calibrated to 20 MHz | at least -2, at most 0.5 | -1.9317 | dB | ss_cold ftone=20000000.0 | -1.9317 | -0.27427 | met on the schematic | schematic |
| passband gain at 60 MHz, notch calibrated to 20 MHz | at least -2, at most 0.5 | -2.2344 | dB | ss_cold ftone=20000000.0 | -2.2344 | 0.080348 | missed on the schematic | schematic |
| HD3 for 200 mVpp differential at 5 MHz | at most -40 | -45.565 | dBc | ss_cold ftone=20000000.0 | -52.378 | -45.565 | met on the schematic | schematic |
| output noise, differential, 1 to 60 MHz, from .noise | at most 400 | 495.67 | uV | ff_hot ftone=20000000.0 | 325.6 | 495.67 | missed on the schematic | schematic |
| cal_start to cal_done, in 40 MHz clock cycles, logic in d_cosim | at most 300 | 275 | cycles | tt ftone=16000000.0 | 275 | 275 | met on the schematic | schematic |
| supply power, notch at 24 MHz, calibration idle | at most 5 | 4.848 | mW | tt ftone=24000000.0 | 4.848 | 4.848 | met on the schematic | schematic |
| notch depth at 20 MHz, stretch goal | at least 45 | 36.041 | dB | ff_hot ftone=20000000.0 | 36.041 | 54.048 | missed on the schematic (stretch) | schematic |
| IM3 for tones at 5 and 5.5 MHz, model estimate | no limit |  | dBc |  |  |  | not measured (stretch) | schematic |
| model against transistors, calibrated notch frequency | at most 0.5 |  | % |  |  |  | not measured | schematic |
| whole circuit on transistors, calibrated, rejects a 20 MHz tone in transient | at least 35 | 36.989 | dB | tt ftone=20000000.0 | 36.989 | 36.989 | met on the schematic | schematic |
| whole circuit on transistors, calibrated, rejects a 20 MHz tone in transient | at least 35 | 33.256 | dB | ff_hot ftone=20000000.0 | 33.256 | 37.44 | missed on the schematic | schematic |
| least phase margin of every feedback amplifier loop | at least 45 | 27.91 | deg | ss_cold | 27.91 | 82.505 | missed on the schematic | schematic |
| self-biased blocks from zero current to settled, after supply and enable | at most 5 | 3.5844 | us | ss_cold | 2.3789 | 3.5844 | met on the schematic | schematic |
| self-checking bench of the calibration logic around the model | at most 0 |  |  |  |  |  | not measured | schematic |
| outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured | schematic |
| routing and DRC violations of the calibration logic | at most 0 |  |  |  |  |  | not measured | schematic |
| setup slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured | schematic |
| hold slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured | schematic |
| setup slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured | schematic |
| hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured | schematic |
| least V_DS - V_DSAT of a tuned cell's stacked devices, 100 mV of signal | at least 50 | 15.169 | mV | ss_cold | 15.169 | 38.567 | missed on the schematic | schematic |
| HD3 of a tuned cell at 100 mV peak, mid code | at most -50 | -52.515 | dBc | ff_hot | -54.115 | -52.515 | met on the schematic | schematic |
| gm at the calibration amplitude against small-signal gm, mid code | at least -0.05, at most 0.05 | -0.056979 | % | ss_cold | -0.056979 | -0.044668 | missed on the schematic | schematic |
| gm/go of a tuned cell at the top code | at least 62 | 40.968 | dB | ff_hot | 40.968 | 46.365 | missed on the schematic | schematic |
| net alpha of the biquad at the bottom of every band, the worst band | at most 0.4 | 3.6218 | % | ff_hot | 1.0597 | 3.6218 | missed on the schematic | schematic |
| net alpha of the biquad at the top of every band with the half step, the worst band | at most 0.4 | 3.9375 | % | tt | 1.8558 | 3.9375 | missed on the schematic | schematic |
| least V_DS - V_DSAT of the follower stack, 100 mV of signal | at least 50 | 277.22 | mV | ss_cold | 277.22 | 471.74 | met on the schematic | schematic |
| DAC output rises with every code and half step | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | schematic |
| DAC output rises with every code and half step, in every sample of the mismatch run | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic | schematic |
| a DAC step into the biquad settles to 0.1% within the FSM's 6-cycle wait | at most 150 | 161.36 | ns | ff_hot | 67.716 | 161.36 | missed on the schematic | schematic |
| deselected tone input at vi, 60 MHz | at least 60 | 139.82 | dB | ff_hot | 139.82 | 187.93 | met on the schematic | schematic |
| deselected signal input at vi, 60 MHz | at least 60 | 139.43 | dB | ff_hot | 139.43 | 158.52 | met on the schematic | schematic |
| change of the limiter path's load on bp between calibration and normal operation | at least -1.2, at most 1.2 | -0.25711 | fF | ff_hot | -0.25711 | -0.20493 | met on the schematic | schematic |
| rms frequency error of one phase decision from circuit noise, after the vote, 16 MHz | at most 0.1 | 0.73603 | % | ff_hot | 0.53494 | 0.73603 | missed on the schematic | schematic |
| notch frequency at the bottom of band 0: one search's 3-sigma offset and a step below 16 MHz | at most 14.8 | 13.549 | MHz | ff_hot | 11.157 | 13.549 | met on the schematic | schematic |
| notch frequency at the top of band 3 with the half step: one search's 3-sigma offset and a step above 24 MHz | at least 25.8 | 27.431 | MHz | tt | 27.431 | 28.736 | met on the schematic | schematic |
| least overlap of a band's top over the next band's bottom: twice one search's 3-sigma limiter offset | at least 15 | 17.198 | % | tt | 17.198 | 40.2 | met on the schematic | schematic |
| largest step of w0 per whole code inside a band: the mean of A and B errs by up to half of it | at most 0.7 | 4.3503 | % | ss_cold | 1.1503 | 4.3503 | missed on the schematic | schematic |

<!-- end of results -->

The drawn core's own configuration (`signoff/biquad.toml`) in the same run: Magic and KLayout DRC clean, an LVS match, 192,236 um2, and 6.8 pF of wiring capacitance in all from the extraction. Its row, net alpha of the extracted core with the bias cell and DAC from their schematics at the bottom of band 0 and the top of band 3, gave 2.70% at tt, 0.20% at ss_cold and 1.89% at ff_hot against 0.4% (listed). The extracted notch at the bottom of band 0 lies at 12.28 MHz at tt, against 13.01 MHz on the schematic.

## Set-up

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and the Icarus `d_cosim` bridge, Icarus Verilog, Python 3 with NumPy and pytest, KLayout's Python module (`$PYTHON_EXE`, or the `klayout` package from PyPI), Magic and Netgen, and the `signoff` command, which runs every bench at every corner and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`.

Run the main job, a whole-circuit calibration at the typical corner to a 20 MHz tone, which prints the code, the notch error and the depth:

    make calibrate

Run the tests, as CI does (measurement code in Python, and the FSM's self-check in Icarus):

    make test

`make bench BENCH=name CORNER=ss_cold` runs any bench at one corner (`FTONE=24e6` sets the tone for `calibrate` and `response`), and `make signoff` runs the whole sign-off of the models configuration. `make layout` draws the biquad core into `build/layout/biquad.gds` (never committed), which `signoff/biquad.toml` checks with Magic DRC, KLayout DRC and netgen LVS. `make extracted` then has signoff extract it with Magic and folds the result with `layout/fold.py` into `build/extracted/biquad_folded.spice`: the parallel fingers of each device become one instance with `m`, and couplings under 0.1 fF move to ground at both ends. The models configuration simulates the core from that netlist, and signoff matches it against the schematic before every run. The core's own configuration simulates Magic's netlist as it is. The targets that simulate build it first. CI (`.ci/run`) installs the Python packages, runs `make test`, builds the layout and its extraction, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. `make plots` (which installs matplotlib) redraws the datasheet's plots, and `make layout_png` the layout picture.

Three targets run outside CI: `make budget` writes the core budget table (`doc/budget.rst`) from a run at tt, `make crossings` runs each block's bench at the crossing corners of `benches/crossings.toml`, and `make range_end_mismatch` runs mismatch calibrations at 24 MHz at ss_cold and 16 MHz at ff_hot. The last two runs are recorded in `doc/crossings.rst`.

## CPU

One whole-circuit calibration at tt and 20 MHz (`make calibrate`) took 4.8 minutes in a run made while other simulations shared the machine. Its calibration transient resolves the flip-flop's edges with `trtol = 1` and a 1 ns step limit, and it stops when `cal_done` rises, 275 clock cycles after `cal_start`. The 200 mVpp interferer and the idle current come from a second, ordinary transient of the analog part at the kept code, and both transients use KLU. The 40 MHz clock pin is driven by a full-swing sine, because the pin feeds only the FSM's receiver in d_cosim and a pulse source's breakpoints cost half the run.

The bench plumbing (`hopin/bench.py`) kills an ngspice run that uses no CPU for 60 s, as a d_cosim run whose Icarus image could not be opened did, and starts it again, at most twice, reporting each restart in the run's `command.log`. A restarted run's time in the table includes the 60 s.

The table gives each bench's time in the sign-off run named in it. Each run is one single-threaded process in its own folder, timed from the first file that it writes to the last (`scripts/cpu.py`), with up to eight runs side by side on 8 cores, so a run takes longer there than alone, and the column sums to more than the CPU time that the run measured.

The calibrate runs are the largest share. At ss_cold every operating point of the analog part falls back to ngspice's transient solution (design review, case C5), which makes those runs the slowest, and they still take more than the 6 minutes budgeted for one run (listed as `calibrate_cpu`). The first clean-clone CI run on the band netlist (commit fe9ec60) took 182.5 CPU-minutes, above the 180 allowed, mostly because the `bp_load` bench ran its three transients at a 10 ps step limit, 6.7 minutes each. At 50 ps and with KLU it gives the same figures to four digits, and the run named below took 156.9 CPU-minutes. The drawn core's configuration (`signoff/biquad.toml`) adds its DRC, LVS and extraction (about 30 s) and the `biquad` bench on the extracted core at the two ends of the range (about 4 minutes at three corners).

<!-- cpu: written by scripts/cpu.py -->

From the same clean-clone CI run on commit 9ad3c62, whose .ci/run took 156.9 CPU-minutes (user and system) and 32 minutes on 8 cores.

| Bench | Runs | Longest run, min | All runs, CPU-min |
|---|---|---|---|
| biquad | 3 | 1.6 | 2.6 |
| bp_load | 3 | 1.3 | 3.7 |
| buffer | 3 | 0.1 | 0.3 |
| calibrate | 17 | 7.2 | 93.3 |
| dac | 11 | 0.5 | 3.1 |
| dac_step | 3 | 0.8 | 1.6 |
| decision_noise | 3 | 1.0 | 1.6 |
| gm_tuned | 3 | 0.6 | 1.9 |
| mux | 3 | 0.0 | 0.0 |
| response | 3 | 7.9 | 14.5 |
| stability | 3 | 8.0 | 12.8 |
| startup | 3 | 0.3 | 0.7 |
| tuning | 3 | 11.8 | 15.2 |
| all | 61 | | 151.3 |

<!-- end of cpu -->

## Layout of the project

| Folder | Content |
|---|---|
| `cells/` | one SPICE subcircuit a block; `biquad`, `hopin_analog` and `hopin` are parents |
| `layout/` | the klayout.db script that draws the biquad core, and the folding of its extraction |
| `rtl/` | the calibration FSM in SystemVerilog |
| `benches/` | ngspice decks and the command benches `calibrate` and `response` |
| `hopin/` | bench plumbing and the measurement code (tone fits, notch search, cycle counts) |
| `tests/` | tests of the measurement code, and the FSM's Icarus self-check |
| `signoff/` | the sign-off configurations (the models configuration of the whole circuit and the analog configuration of the drawn core), the locked limits and the pending list |
| `doc/` | datasheet, design review, failure log, core budget table and crossing runs |
