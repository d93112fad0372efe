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

From the clean-clone CI run of 21 December 2026 on commit ff16fd3 (.ci/run, signoff run signoff/hopin.toml, SIGNOFF OPEN; the later commits change only docs and the wording of one project row in the pending list). Every figure comes from the schematic (no layout yet).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| notch depth at 20 MHz after calibration, Q = 1 | at least 35 | 36.109 | dB | ff_hot ftone=20000000.0 | 36.109 | 43.697 | met on the schematic | schematic |
| notch depth at 20 MHz after calibration, mismatch run | at least 35 | 29.362 | dB | tt ftone=20000000.0 sample 5 | 29.362 | 48.367 | missed on the schematic | schematic |
| calibrated notch frequency against the tone, magnitude of the error | at most 0.5 | 7.1775 | % | ss_cold ftone=24000000.0 | 0.075793 | 7.1775 | missed on the schematic | schematic |
| passband gain at 5 MHz, notch calibrated to 20 MHz | at least -2, at most 0.5 | -2.3055 | dB | ss_cold ftone=20000000.0 | -2.3055 | -0.79057 | missed on the schematic | schematic |
| passband gain at 60 MHz, notch calibrated to 20 MHz | at least -2, at most 0.5 | -2.1125 | dB | ss_cold ftone=20000000.0 | -2.1125 | -0.43377 | missed on the schematic | schematic |
| HD3 for 200 mVpp differential at 5 MHz | at most -40 | -45.905 | dBc | ss_cold ftone=20000000.0 | -52.493 | -45.905 | met on the schematic | schematic |
| output noise, differential, 1 to 60 MHz, from .noise | at most 400 | 468.66 | uV | ff_hot ftone=20000000.0 | 322.13 | 468.66 | missed on the schematic | schematic |
| cal_start to cal_done, in 40 MHz clock cycles, logic in d_cosim | at most 300 | 259 | cycles | tt ftone=16000000.0 | 259 | 259 | met on the schematic | schematic |
| supply power, notch at 24 MHz, calibration idle | at most 5 | 7.302 | mW | tt ftone=24000000.0 | 7.302 | 7.302 | missed on the schematic | schematic |
| notch depth at 20 MHz, stretch goal | at least 45 | 36.109 | dB | ff_hot ftone=20000000.0 | 36.109 | 43.697 | missed on the schematic (stretch) | schematic |
| IM3 for tones at 5 and 5.5 MHz, model estimate | no limit |  | dBc |  |  |  | not measured (stretch) | schematic |
| model against transistors, calibrated notch frequency | at most 0.5 |  | % |  |  |  | not measured | schematic |
| whole circuit on transistors, calibrated, rejects a 20 MHz tone in transient | at least 35 | 39.713 | dB | tt ftone=20000000.0 | 39.713 | 39.713 | met on the schematic | schematic |
| whole circuit on transistors, calibrated, rejects a 20 MHz tone in transient | at least 35 | 34.49 | dB | ff_hot ftone=20000000.0 | 34.49 | 39.882 | missed on the schematic | schematic |
| least phase margin of every feedback amplifier loop | at least 45 | 42.831 | deg | ss_cold | 42.831 | 81.735 | missed on the schematic | schematic |
| self-biased blocks from zero current to settled, after supply and enable | at most 5 | 3.5944 | us | ss_cold | 2.3716 | 3.5944 | met on the schematic | schematic |
| self-checking bench of the calibration logic around the model | at most 0 |  |  |  |  |  | not measured | schematic |
| outputs unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured | schematic |
| routing and DRC violations of the calibration logic | at most 0 |  |  |  |  |  | not measured | schematic |
| setup slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured | schematic |
| hold slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured | schematic |
| setup slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured | schematic |
| hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured | schematic |
| least V_DS - V_DSAT of a tuned cell's stacked devices, 100 mV of signal | at least 50 | -5.8536 | mV | ff_hot | -5.8536 | 52.345 | missed on the schematic | schematic |
| HD3 of a tuned cell at 100 mV peak, mid code | at most -50 | -48.208 | dBc | ss_cold | -52.36 | -48.208 | missed on the schematic | schematic |
| gm at the calibration amplitude against small-signal gm, mid code | at least -0.05, at most 0.05 | -0.10646 | % | ss_cold | -0.10646 | -0.050357 | missed on the schematic | schematic |
| gm/go of a tuned cell at the top code | at least 62 | 36.862 | dB | ff_hot | 36.862 | 47.393 | missed on the schematic | schematic |
| net alpha of the biquad at code 0 | at most 0.4 | 2.1399 | % | ff_hot | 0.89179 | 2.1399 | missed on the schematic | schematic |
| net alpha of the biquad at code 255 | at most 0.4 | 8.1939 | % | ff_hot | 0.50936 | 8.1939 | missed on the schematic | schematic |
| least V_DS - V_DSAT of the follower stack, 100 mV of signal | at least 50 | 241.34 | mV | ss_cold | 241.34 | 471.74 | met on the schematic | schematic |
| DAC output rises with every code and half step | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic | schematic |
| a DAC step into the biquad settles to 0.1% within the FSM's 6-cycle wait | at most 150 | 87.84 | ns | ff_hot | 82.573 | 87.84 | met on the schematic | schematic |
| deselected tone input at vi, 60 MHz | at least 60 | 139.82 | dB | ff_hot | 139.82 | 187.93 | met on the schematic | schematic |
| deselected signal input at vi, 60 MHz | at least 60 | 139.43 | dB | ff_hot | 139.43 | 158.52 | met on the schematic | schematic |
| change of the limiter path's load on bp between calibration and normal operation | at least -1.2, at most 1.2 | -0.25709 | fF | ff_hot | -0.25709 | -0.20495 | met on the schematic | schematic |
| rms frequency error of one phase decision from circuit noise, after the vote, 16 MHz | at most 0.1 | 0.72594 | % | ff_hot | 0.52016 | 0.72594 | missed on the schematic | schematic |
| notch frequency at code 0, at least 4% below 16 MHz | at most 15.38 | 16.471 | MHz | ff_hot | 11.098 | 16.471 | missed on the schematic | schematic |
| notch frequency at code 255 with the half step, at least 4% above 24 MHz | at least 24.96 | 22.114 | MHz | ss_cold | 22.114 | 25.951 | missed on the schematic | schematic |
| largest step of w0 between neighbouring kept values | at most 0.7 | 0.46673 | % | ss_cold | 0.36428 | 0.46673 | met on the schematic | schematic |

<!-- end of results -->

## Set-up

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and the Icarus `d_cosim` bridge, Icarus Verilog, Python 3 with NumPy and pytest, KLayout's Python module (`$PYTHON_EXE`, or the `klayout` package from PyPI), Magic and Netgen, and the `signoff` command, which runs every bench at every corner and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, `signoff/pending`.

Run the main job, a whole-circuit calibration at the typical corner to a 20 MHz tone, which prints the code, the notch error and the depth:

    make calibrate

Run the tests, as CI does (measurement code in Python, and the FSM's self-check in Icarus):

    make test

`make bench BENCH=name CORNER=ss_cold` runs any bench at one corner (`FTONE=24e6` sets the tone for `calibrate` and `response`), and `make signoff` runs the whole sign-off of the models configuration. `make layout` draws the biquad core into `build/layout/biquad.gds` (never committed), which `signoff/biquad.toml` checks with Magic DRC, KLayout DRC and netgen LVS, extracts and simulates. CI (`.ci/run`) installs the Python packages, runs `make test`, builds the layout, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. `make plots` (which installs matplotlib) redraws the datasheet's plots, and `make layout_png` the layout picture.

Three targets run outside CI: `make budget` writes the core budget table (`doc/budget.rst`) from a run at tt, `make crossings` runs each block's bench at the crossing corners of `benches/crossings.toml`, and `make range_end_mismatch` runs mismatch calibrations at 24 MHz at ss_cold and 16 MHz at ff_hot. The last two runs are recorded in `doc/crossings.rst`.

## CPU

One whole-circuit calibration at tt and 20 MHz (`make calibrate`, alone on the machine) takes about 4.3 CPU-minutes (260 s). Its calibration transient resolves the flip-flop's edges with `trtol = 1` and a 1 ns step limit, and it stops when `cal_done` rises. The 200 mVpp interferer and the idle current come from a second, ordinary transient of the analog part at the kept code, and both transients use KLU. The 40 MHz clock pin is driven by a full-swing sine, because the pin feeds only the FSM's receiver in d_cosim and a pulse source's breakpoints cost half the run.

The bench plumbing (`hopin/bench.py`) kills an ngspice run that uses no CPU for 60 s, as a d_cosim run whose Icarus image could not be opened did, and starts it again, at most twice, reporting each restart in the run's `command.log`. A restarted run's time in the table includes the 60 s.

The table gives each bench's time in the sign-off run named in it. Each run is one single-threaded process in its own folder, timed from the first file that it writes to the last (`scripts/cpu.py`), with eight runs side by side on 8 cores, so a run takes longer there than alone.

In that run the calibrate runs took 5.4 to 8.0 minutes each, against the 6 budgeted for one run. The slowest, at ss_cold and 24 MHz, spent most of its time in the calibration transient and almost 3 minutes in the interferer and .ac decks, because at ss_cold every operating point of the analog part falls back to ngspice's transient solution (the common-mode coupling behind `loop_stability`). That fallback is not fixed yet.

<!-- cpu: written by scripts/cpu.py -->

From the same clean-clone CI run on commit ff16fd3, whose .ci/run took 168 CPU-minutes (user and system) and 29 minutes on 8 cores.

| Bench | Runs | Longest run, min | All runs, CPU-min |
|---|---|---|---|
| biquad | 3 | 0.9 | 1.4 |
| bp_load | 3 | 5.8 | 16.9 |
| buffer | 3 | 0.1 | 0.4 |
| calibrate | 17 | 8.0 | 100.2 |
| dac | 3 | 4.5 | 7.9 |
| dac_step | 3 | 0.6 | 1.2 |
| decision_noise | 3 | 1.0 | 1.9 |
| gm_tuned | 3 | 0.4 | 1.1 |
| mux | 3 | 0.0 | 0.0 |
| response | 3 | 6.1 | 12.3 |
| stability | 3 | 4.9 | 9.4 |
| startup | 3 | 0.2 | 0.6 |
| tuning | 3 | 10.9 | 14.7 |
| all | 53 | | 168.0 |

<!-- end of cpu -->

## Layout of the project

| Folder | Content |
|---|---|
| `cells/` | one SPICE subcircuit a block; `biquad`, `hopin_analog` and `hopin` are parents |
| `layout/` | the klayout.db script that draws the biquad core |
| `rtl/` | the calibration FSM in SystemVerilog |
| `benches/` | ngspice decks and the command benches `calibrate` and `response` |
| `hopin/` | bench plumbing and the measurement code (tone fits, notch search, cycle counts) |
| `tests/` | tests of the measurement code, and the FSM's Icarus self-check |
| `signoff/` | the sign-off configurations (the models configuration of the whole circuit and the analog configuration of the drawn core), the locked limits and the pending list |
| `doc/` | datasheet, design review, failure log, core budget table and crossing runs |
