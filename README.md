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

From the clean-clone CI run of 21 December 2026 on commit b93a1fd (.ci/run, signoff run of both configurations, SIGNOFF OPEN in each; the later commits change only documents, the wording of the pending list and the titles of two plots). A figure marked extracted core comes from a bench that simulates the biquad core from its extracted layout and every other block from its schematic; a figure marked schematic comes from schematics alone.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| notch depth at 20 MHz after calibration, Q = 1 | at least 35 | 37.835 | dB | ff_hot ftone=20000000.0 | 37.835 | 46.156 | met on the schematic | extracted core |
| notch depth at 20 MHz after calibration, mismatch run | at least 35 | 24.825 | dB | tt ftone=20000000.0 sample 6 | 24.825 | 39.057 | missed on the schematic | extracted core |
| calibrated notch frequency against the tone, magnitude of the error | at most 0.5 | 0.3494 | % | ss_cold ftone=16000000.0 | 0.0020879 | 0.3494 | met on the schematic | extracted core |
| passband gain at 5 MHz, notch calibrated to 20 MHz | at least -2, at most 0.5 | -1.9665 | dB | ss_cold ftone=20000000.0 | -1.9665 | -0.57204 | met on the schematic | extracted core |
| passband gain at 60 MHz, notch calibrated to 20 MHz | at least -2, at most 0.5 | -2.19 | dB | ss_cold ftone=20000000.0 | -2.19 | -0.089252 | missed on the schematic | extracted core |
| HD3 for 200 mVpp differential at 5 MHz | at most -40 | -46.639 | dBc | ss_cold ftone=20000000.0 | -53.239 | -46.639 | met on the schematic | extracted core |
| output noise, differential, 1 to 60 MHz, from .noise | at most 400 | 508.14 | uV | ff_hot ftone=20000000.0 | 336.22 | 508.14 | missed on the schematic | extracted core |
| cal_start to cal_done, in 40 MHz clock cycles, logic in d_cosim | at most 300 | 275 | cycles | tt ftone=16000000.0 | 275 | 275 | met on the schematic | extracted core |
| supply power, notch at 24 MHz, calibration idle | at most 5 | 5.0328 | mW | tt ftone=24000000.0 | 5.0328 | 5.0328 | missed on the schematic | extracted core |
| notch depth at 20 MHz, stretch goal | at least 45 | 37.835 | dB | ff_hot ftone=20000000.0 | 37.835 | 46.156 | missed on the schematic (stretch) | extracted core |
| IM3 for tones at 5 and 5.5 MHz, model estimate | no limit |  | dBc |  |  |  | not measured (stretch) | schematic |
| model against transistors, calibrated notch frequency | at most 0.5 |  | % |  |  |  | not measured | schematic |
| whole circuit on transistors, calibrated, rejects a 20 MHz tone in transient | at least 35 | 39.363 | dB | tt ftone=20000000.0 | 39.363 | 39.363 | met on the schematic | extracted core |
| whole circuit on transistors, calibrated, rejects a 20 MHz tone in transient | at least 35 | 36.896 | dB | ff_hot ftone=20000000.0 | 36.896 | 40.766 | met on the schematic | extracted core |
| least phase margin of every feedback amplifier loop | at least 45 | 60.446 | deg | ss_cold | 60.446 | 84.347 | met on the schematic | extracted core |
| self-biased blocks from zero current to settled, after supply and enable | at most 5 | 3.5933 | us | ss_cold | 2.3646 | 3.5933 | met on the schematic | extracted core |
| self-checking bench of the calibration logic around the model | at most 0 |  |  |  |  |  | not measured | schematic |
| outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured | schematic |
| routing and DRC violations of the calibration logic | at most 0 |  |  |  |  |  | not measured | schematic |
| setup slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured | schematic |
| hold slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured | schematic |
| setup slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured | schematic |
| hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured | schematic |
| least V_DS - V_DSAT of a tuned cell's stacked devices, 100 mV of signal | at least 50 | 15.645 | mV | ss_cold | 15.645 | 38.808 | missed on the schematic | schematic |
| HD3 of a tuned cell at 100 mV peak, mid code | at most -50 | -51.42 | dBc | ss_cold | -53.098 | -51.42 | met on the schematic | schematic |
| gm at the calibration amplitude against small-signal gm, mid code | at least -0.05, at most 0.05 | -0.070614 | % | ss_cold | -0.070614 | -0.053517 | missed on the schematic | schematic |
| gm/go of a tuned cell at the top code | at least 62 | 41.042 | dB | ff_hot | 41.042 | 46.369 | missed on the schematic | schematic |
| net alpha of the biquad at the bottom of every band, the worst band | at most 0.4 | 4.7015 | % | ff_hot | 1.6745 | 4.7015 | missed on the schematic | extracted core |
| net alpha of the biquad at the top of every band with the half step, the worst band | at most 0.4 | 4.0006 | % | tt | 1.5398 | 4.0006 | missed on the schematic | extracted core |
| least V_DS - V_DSAT of the follower stack, 100 mV of signal | at least 50 | 277.22 | mV | ss_cold | 277.22 | 471.74 | met on the schematic | schematic |
| DAC output rises with every code and half step | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | schematic |
| DAC output rises with every code and half step, in every sample of the mismatch run | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic | schematic |
| a DAC step into the biquad settles to 0.1% within the FSM's 6-cycle wait | at most 150 | 383.42 | ns | ff_hot | 277.36 | 383.42 | missed on the schematic | extracted core |
| deselected tone input at vi, 60 MHz | at least 60 | 139.82 | dB | ff_hot | 139.82 | 187.93 | met on the schematic | schematic |
| deselected signal input at vi, 60 MHz | at least 60 | 139.43 | dB | ff_hot | 139.43 | 158.52 | met on the schematic | schematic |
| change of the limiter path's load on bp between calibration and normal operation | at least -1.2, at most 1.2 | -0.10078 | fF | ff_hot | -0.10078 | -0.082293 | met on the schematic | schematic |
| rms frequency error of one phase decision from circuit noise, after the vote, 16 MHz | at most 0.1 | 0.45381 | % | ff_hot | 0.38357 | 0.45381 | missed on the schematic | extracted core |
| notch frequency at the bottom of band 0: one search's 3-sigma offset and a step below 16 MHz | at most 14.8 | 12.987 | MHz | ff_hot | 11.106 | 12.987 | met on the schematic | extracted core |
| notch frequency at the top of band 3 with the half step: one search's 3-sigma offset and a step above 24 MHz | at least 25.8 | 26.552 | MHz | ff_hot | 26.552 | 28.394 | met on the schematic | extracted core |
| least overlap of a band's top over the next band's bottom: twice one search's 3-sigma limiter offset | at least 15 | 17.075 | % | tt | 17.075 | 39.84 | met on the schematic | extracted core |
| largest step of w0 per whole code inside a band: the mean of A and B errs by up to half of it | at most 0.7 | 3.0898 | % | ss_cold | 0.58693 | 3.0898 | missed on the schematic | extracted core |

<!-- end of results -->

The calibrated notch frequency (`notch_frequency`) is met in noiseless transients only, because ngspice's devices are silent in transient. With the decision noise that `signoff/pending` lists (0.38 to 0.45% rms a phase decision), some calibrations keep a notch more than 0.5% from the tone at every corner. The rejection rows (`function`, `function_typical`) and design review case C1 measure a 200 mVpp differential interferer alone at the tone. A passband signal present at the same time lowers the rejection (REJECTION_CASE).

The drawn core's own configuration (`signoff/biquad.toml`) in the same run: Magic and KLayout DRC clean, an LVS match, 193,411 um2, and 6.96 pF of wiring capacitance in all from the extraction. Its row, net alpha of the extracted core (Magic's netlist as it is) with the bias cell and DAC from their schematics at the bottom of band 0 and the top of band 3, gave 2.39% at tt, 0.10% at ss_cold and 1.54% at ff_hot against 0.4% (listed). The extracted notch at the bottom of band 0 lies at 12.74 MHz at tt. The fixed grounded MIMs are drawn smaller than they would be without wiring, by the 189 fF that the wiring adds to each bp net and the 59 fF it adds to each lp net, and lp's by the damping pair as well.

## Set-up

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and the Icarus `d_cosim` bridge, Icarus Verilog, Python 3 with NumPy and pytest, KLayout's Python module (`$PYTHON_EXE`, or the `klayout` package from PyPI), Magic and Netgen, and the `signoff` command, which runs every bench at every corner and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`.

Run the main job, a whole-circuit calibration at the typical corner to a 20 MHz tone, which prints the code, the notch error and the depth:

    make calibrate

Run the tests, as CI does (measurement code in Python, and the FSM's self-check in Icarus):

    make test

`make bench BENCH=name CORNER=ss_cold` runs any bench at one corner (`FTONE=24e6` sets the tone for `calibrate` and `response`), and `make signoff` runs the whole sign-off of the models configuration. `make layout` draws the biquad core into `build/layout/biquad.gds` (never committed), which `signoff/biquad.toml` checks with Magic DRC, KLayout DRC and netgen LVS. `make extracted` then has signoff extract it with Magic and folds the result with `layout/fold.py` into `build/extracted/biquad_folded.spice`: the parallel fingers of each device become one instance with `m`, and couplings under 0.1 fF move to ground at both ends. The models configuration simulates the core from that netlist, and signoff matches it against the schematic before every run. The core's own configuration simulates Magic's netlist as it is. The targets that simulate build it first. CI (`.ci/run`) installs the Python packages, runs `make test`, builds the layout and its extraction, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. `make plots` (which installs matplotlib) redraws the datasheet's plots, and `make layout_png` the layout picture.

Four targets run outside CI: `make budget` writes the core budget table (`doc/budget.rst`) from a run at tt, `make crossings` runs each block's bench and a common-mode kick (`cm_kick`) at the crossing corners of `benches/crossings.toml`, `make crossings_range` runs the tuning range at every crossing of the supply and temperature ends and a calibration at each range end, and `make range_end_mismatch` runs mismatch calibrations at 24 MHz at ss_cold and 16 MHz at ff_hot. The last three are recorded in `doc/crossings.rst`.

## CPU

One whole-circuit calibration at tt and 20 MHz (`make calibrate`) took 8.4 CPU-minutes on the extracted core in a run made while two other calibrations shared the machine, against 6.2 on the schematic. Its calibration transient resolves the flip-flop's edges with `trtol = 1` and a 1 ns step limit, and it stops when `cal_done` rises, 275 clock cycles after `cal_start`. The 200 mVpp interferer and the idle current come from a second, ordinary transient of the analog part at the kept code, and both transients use KLU. The 40 MHz clock pin is driven by a full-swing sine, because the pin feeds only the FSM's receiver in d_cosim and a pulse source's breakpoints cost half the run.

The bench plumbing (`hopin/bench.py`) kills an ngspice run that uses no CPU for 60 s, as a d_cosim run whose Icarus image could not be opened did, and starts it again, at most twice, reporting each restart in the run's `command.log`. A restarted run's time in the table includes the 60 s.

The table gives each bench's time in the sign-off run named in it. Each run is one single-threaded process in its own folder, timed from the first file that it writes to the last (`scripts/cpu.py`), with up to eight runs side by side on 8 cores, so a run takes longer there than alone, and the column sums to more than the CPU time that the run measured.

The calibrate runs are the largest share. Since the models configuration simulates the drawn core from its extraction, every bench that instantiates the biquad costs more than on the schematic, although the extraction is folded: on Magic's netlist as it is, with each finger a transistor of its own, one calibration was stopped after 16.6 CPU-minutes still inside its calibration transient. At ss_cold every operating point of the analog part falls back to ngspice's transient solution (design review, case C5), which makes those runs the slowest. The whole .ci/run on the commit named below took 265.9 CPU-minutes, and 232 in an earlier clean-clone run of the same benches on e20625d, above the 180 allowed, so CI on a 2-core machine would need more than two hours (listed as `ci_cpu`), and one calibrate run takes more than the 6 minutes budgeted (listed as `calibrate_cpu`). The drawn core's configuration (`signoff/biquad.toml`) adds its DRC, LVS and extraction (about 35 s) and the `biquad` bench on the extracted core at the two ends of the range (about 2.5 minutes at three corners).

<!-- cpu: written by scripts/cpu.py -->

From the same clean-clone CI run on commit b93a1fd, whose .ci/run took 265.9 CPU-minutes (user and system) and 53 minutes on 8 cores.

| Bench | Runs | Longest run, min | All runs, CPU-min |
|---|---|---|---|
| biquad | 3 | 2.6 | 4.8 |
| bp_load | 3 | 1.1 | 3.4 |
| buffer | 3 | 0.1 | 0.3 |
| calibrate | 17 | 12.2 | 159.0 |
| dac | 11 | 1.1 | 7.3 |
| dac_step | 3 | 0.9 | 2.2 |
| decision_noise | 3 | 3.9 | 6.2 |
| gm_tuned | 3 | 1.1 | 3.0 |
| mux | 3 | 0.0 | 0.0 |
| response | 3 | 11.1 | 21.8 |
| stability | 3 | 10.6 | 17.3 |
| startup | 3 | 0.4 | 1.1 |
| tuning | 3 | 20.6 | 31.9 |
| all | 61 | | 258.2 |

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
