# naktu-ook

naktu-ook is the back end of a duty-cycled 50 GHz on-off-keying receiver in IHP SG13G2, at
transistor level. It takes the LNA's differential output and gives unretimed CMOS data at
2.5 Gb/s, calibrated within 200 ns of enable. A square-law push-push detector of npn13G2 units,
with a matched dummy branch that carries the same quiescent current, feeds a dc-coupled
three-stage limiter and a CML-to-CMOS stage on the 1.2 V supply. At every enable a
successive-approximation search trims the offset through a 6-bit DAC while the transmitter is
still silent, then moves the threshold up by a pin-set step and raises ready.

```
              vcc 1.5 V                                                       vddl 1.2 V
  inp ─┤├─┬────┬─ main pair 12+12 ─┐colp  cascodes  detp ┌──────┐  ┌─────────┐  ┌──────┐
          │tank│                    ├───────►─┬─R_L─┬────►│ lim1 ├─►│ lim2, 3 ├─►│ c2c  ├─► data
  inn ─┤├─┴────┴─ dummy 24 ────────┘coln  ▲   └─R_L─┘detn └──────┘  └─────────┘  └──┬───┘
     naktu_input    idet (centre tap)     │ trim DAC ◄── trim[5:0] ◄── naktu_cal ◄──┘ decision
                    └──── naktu_core (drawn) ────┘         (averaged, while searching)
  iref ──► bias: PTAT core, PTAT² detector current, flat DAC current, bias_ok ──► naktu_cal
  en ────► bias, headers, clamp                      clk, en, thr[2:0] ──► naktu_cal ──► ready
```

## Results

Unless a row says otherwise, every figure comes from one clean-clone run of `.ci/run` (which runs
`make test`) on revision d3e3527 (2026-12-21), with the core extracted from its layout
(capacitance only) in every bench, link included, and every other block from its schematic with
estimated wire loads. The datasheet (doc/datasheet.rst) holds the full table with minimum,
typical and maximum of every row, generated from the same run. Worst means the worst over the
corners or seeds that the row names; slow is ss, wcs, 1.43 V, -20 C and fast is ff, bcs, 1.58 V,
85 C.

| Row | Limit | Corners | Result | View | Status |
|---|---|---|---|---|---|
| Bit errors, PRBS7, 2.5 Gb/s, 30 mV (bit_errors, function_typical) | 0 | tt, slow, fast | 0 at each | extracted core | met |
| Enable to ready (ready) | 200 ns | tt, slow, fast | 143.4 ns worst | extracted core | met |
| Peak-to-peak jitter at 30 mV (jitter) | 100 ps | tt, slow, fast | 7.8, 46.3, 31.0 ps | extracted core | met |
| Active power, both supplies (active_power) | 20 mW | tt | 5.09 mW | extracted core | met |
| Power-down current, both supplies (sleep_current) | 2 uA | fast | 0.862 uA | extracted core | met |
| Residual offset after calibration, decision noise in (offset_residual) | 1.5 mV | slow, fast, 20 seeds each | 0.88 mV worst | extracted core | met |
| Offset before trim, quoted (offset_untrimmed) | quoted | slow, fast, 20 seeds each | up to 15.2 mV | extracted core | printed |
| Bias settling from power-down (bias_startup) | 50 ns | tt, slow, fast | 40.1, 45.3, 36.7 ns | extracted core | met |
| Model against transistors, conversion gain at 20 mV (model_gain) | 1 dB | tt, slow, fast | 0.43, 0.11, 0.46 dB | model | met |
| Logic bench and reset test (logic_bench, logic_reset) | 0 | | 0 and 0 | RTL | met |
| Setup and hold slack at slow and fast, 5% derate (logic_setup_slack, logic_hold_slack) | 0 ns | | 0.25 and 0.11 ns | routed logic | met |
| Violations after detailed routing (logic_route) | 0 | | 0 | routed logic | met |
| Input for a bit-error ratio of 1e-12 (sensitivity), estimate from .noise | 15 mV, stretch | tt | 28.2 mV (default threshold code 4) | model | unmet |
| Bit errors at 3.2 Gb/s (bit_errors_3g2) | 0, stretch | tt, slow, fast | 0 at each | extracted core | met |

The project's own rows, from the design reviews and the block budgets:

| Row | Limit | Result | Source | Status |
|---|---|---|---|---|
| Bit errors with the threshold 1.5 mV off (bit_errors_residual) | 0 | 0 at slow and fast, +1.5 and -1.5 mV | linkres, extracted | met |
| Jitter with the threshold 1.5 mV off (jitter_residual) | 100 ps | slow: 284.4 ps at +1.5, 118.5 ps at -1.5; fast: 33.6 ps at +1.5, 116.4 ps at -1.5 | linkres, extracted | missed, pending |
| Detector time constant (detector_pole) | 35 ps | 28.8 tt, 35.2 slow, 23.3 fast | ac, extracted | missed at slow, pending |
| Base amplitude over EMF, 47.5 to 52.5 GHz (base_amplitude) | at least 0.8 | 0.926 tt, 0.852 slow, 1.004 fast | ac, extracted | met |
| Threshold over one level, t (one_level) | 0.38 to 0.62 | 0.467 tt, 0.545 slow, 0.399 fast | link, extracted | met |
| One level for each seed (offset_one_level) | 4.8 to 7.9 mV | 5.04 to 6.73 mV slow, 6.71 to 9.27 mV fast, 5 of 40 outside | offset, extracted | missed at fast, pending |
| Core '1' level behind the input network (core_one_level) | 4.8 to 7.9 mV | 6.23 tt, 5.36 slow, 7.11 fast | core, naktu_core.toml | met |
| Least limiter V_CE (limiter_vce) | at least 0.4 V | 0.562 V worst | link, extracted | met |
| DAC mean step (dac_step), carry error (dac_carry_error) | 0.675 to 0.825 mV, 0.3 mV | step 0.749 tt, 0.719 slow, 0.758 fast; carry 0.050 mV worst | dac, schematic | met |
| DAC step and carry over 20 seeds at slow and fast (dac_step_mismatch, dac_carry_error_mismatch) | as above | step 0.676 to 0.775 mV slow, 0.685 to 0.832 mV fast, 1 of 40 outside; carry 0.218 mV worst | dacmm, schematic | step missed, pending |
| Detector reference over temperature (idet_scale) | 70.1 to 77.5 mV | 74.5 tt, 74.3 slow, 76.2 fast | bias, schematic | met |
| Bias block settling (bias_settle) | 50 ns | 40.3 tt, 45.3 slow, 36.8 fast | bias, schematic | met |
| c2c edge mismatch, thin oxide, decision delay (c2c_*) | 20 ps, 1.32 V, 6 ns | 16.6 ps, 1.308 V, 4.45 ns worst; no decision errors | c2c, schematic | met |
| Thin oxide at wake, en toggling and iref late (lv_oxide) | 1.32 V | 1.263 V worst | startup, extracted | met |
| Loads' noise over their thermal noise (noise_load_thermal) | 0.9 to 1.1 | 0.995 tt, 0.995 slow, 0.996 fast | noise, extracted | met |
| Planted rounding cases at 2.5 steps (offset_round_under, offset_round_over and _place) | 0.5 mV | 0.401 and 0.359 mV, landed -0.021 and +0.021 mV from the boundary | offset, extracted | met |
| Model bit-error ratio at 30 mV, default threshold (model_ber_30mv) | 10^-6 | 10^-14.2 tt, 10^-15.4 slow, 10^-10.7 fast | model | met |
| Link with each offset seed's residual and one level (link_with_residual, `make link-residual`) | 100 ps, 10^-6 | jitter 38.1 ps worst, bit-error ratio 10^-7.8 worst (fast seed 14) | model on the offset seeds | met |

The model (doc/model.rst) takes its parameters from its own block runs at each corner and
matches the transistors' detector-plus-limiter conversion gain at 20 mV within 0.46 dB. The
decision noise, taken at the c2c preamplifier's output and referred to the detector output, is
0.39 mV rms at tt and 0.46 mV at fast against the 3 mV step, so at 30 mV the zero level's Q is
7.63 and the one level's 8.87 at tt (6.52 and 9.65 at fast). The input for 1e-12 is 28.2 mV at
tt. At 15 mV the one level is about 1.6 mV, under any step that the zero level's noise allows,
so the sensitivity stretch row is out of reach without gain ahead of the detector.

The square-law pytest (`tests/test_square_law.py`) finds the detector 10.06% under
R_L I_0 V_in^2 / (8 V_T^2) at 2 mV at tt, against its 10%. It stays in as a listed miss (pending
`square_law_typical`).

The crossed corners of process and temperature are in doc/corners.rst (`make crossings`,
revision d366d33): every block row held, and the ac bench's operating point at two crossings,
the link with a residual at ss_hot and t at ff_cold failed.

### CPU time

The clean-clone `.ci/run` of revision d3e3527 with an empty HOME took 183.2 CPU-minutes (GNU
time, 10916 s user plus 76 s system; 31.2 minutes on 8 cores) against the aim of 150, and passed
(SIGNOFF OPEN for the receiver, every miss on the pending list; SIGNOFF PASS for the drawn core).
The run of revision 7387ceb an hour earlier, with the same benches but for one noise analysis
fewer in the model deck, took 153.3, and a third clean-clone run, of revision 7b3c6bf (the same
code, documents changed), 184.7 (11005 s user plus 76 s system, 30.9 minutes), green as well. Each ngspice run is single-threaded, and the table sums
each run's wall time in the run of d3e3527, which stands for its CPU time.

| Part | Runs | CPU minutes | Note |
|---|---|---|---|
| pytest | 167 tests | 3.8 | the sizing tables, the square law, the model and the benches' own tests |
| offset | 42 | 58.4 | 20 seeds at slow and fast, two planted cases at tt; 1.18 to 2.03 a sample |
| link | 6 | 44.8 | 2.5 and 3.2 Gb/s at three corners; 6.8 to 8.2 a run |
| linkres | 4 | 34.0 | slow and fast at +1.5 and -1.5 mV; 8.0 to 8.7 a run |
| startup, c2c, dacmm | 3, 3, 40 | 6.6, 5.4, 5.2 | |
| model, noise | 3, 3 | 4.3, 2.3 | the noise bench runs the model at tt for the sensitivity |
| flow | 1 | 3.0 | OpenROAD-flow-scripts on naktu_cal, one thread |
| dac, sleep, ac, bias | 3, 1, 3, 3 | 2.0, 1.3, 0.6, 0.4 | |
| planted faults, naktu_core.toml, build | | about 11 | the faults' reruns (the model fault at three corners); DRC, LVS, extraction and the core bench; Verilator, Yosys and the layout |

The link, linkres and offset runs took 137.2 CPU-minutes here and 110.5 in the run of 7387ceb,
with the same decks and circuits, so the total moves by some 20% from one run to the next on
this machine. Those runs are most of it; doc/failures.rst (CPU time) has the three rounds of
attempts to shorten them (pending `link_cpu`, `offset_cpu`, `ci_cpu`).

Figures not yet met, and every part of the specification not built yet, stand in
`signoff/pending`, which CI prints at the end of every run. doc/failures.rst holds the attempts
behind each missed row, doc/corners.rst the crossed corners, doc/layout.rst the drawn core.

## Commands

| Command | What it does |
|---|---|
| `make link` | The main job: builds the logic library and the drawn core, and runs the receiver end to end at tt: wake, calibration and one PRBS7 period at 2.5 Gb/s and 30 mV. It prints bit errors, jitter, enable-to-ready time and active power. |
| `make test` | What CI runs: builds everything from source, runs the pytest suite, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. |

Other targets: `make plots RUN="..." SIGNOFF_OUT=...` (the datasheet's plots and its table from
a signoff run's output), `make link-residual` (the model's jitter and bit-error ratio for each
offset seed of the last `make test`, which runs it too), `bash flow/flow.sh` (the logic through
OpenROAD-flow-scripts, as the flow bench runs it), `make layout` (the core's GDS in
`build/gds/`), `make layout-picture` (doc/naktu_core_layout.png), `make link-halfstep` (the link at
tt with half the step, and the change in '1' level and jitter), `make crossings` (every block's
shortest bench at the crossed corners, and the link there with a residual), `make feed-sweep` (ac
and the link with the feed inductance at half and one and a half times its estimate),
`make cosim`, `make logic-netlist`, `make logic` and `make sizing`. link-halfstep, crossings and
feed-sweep are records made outside CI; their results are in doc/corners.rst and doc/layout.rst.

## Sign-off

The project needs the `signoff` command, which judges every row of `signoff/naktu.toml` and
the locked specification rows it includes, at the corners those rows name, and checks the drawn
core with `signoff/naktu_core.toml` (KLayout DRC, Magic extraction, Netgen LVS and the core's
own row). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, so the design is not finished.

The project also needs ngspice 45 (with XSPICE d_cosim), Verilator, Icarus Verilog, Yosys with
read_slang, Magic, Netgen, KLayout with its Python module, OpenROAD with OpenROAD-flow-scripts
under `FLOW_HOME`, and the IHP SG13G2 kit under `PDK_ROOT`. `.ci/run` checks that they are
present and installs the Python packages in `requirements.txt` (gdstk for the layout script,
NumPy for the model, matplotlib for the plots).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block: tank model, input network, core (the drawn leaf), limiter, bias, DAC, c2c, and the levels above (`naktu_afe`, `naktu_rx`) |
| `layout/` | The core's layout script (gdstk), the kit cells it reads, and the picture script |
| `corners/` | The crossed corners, run by `make crossings` only |
| `rtl/` | Calibration logic, its d_cosim wrapper, testbenches, synthesis script |
| `flow/` | The logic's OpenROAD-flow-scripts configuration, constraints, run script and report reader |
| `model/` | The chain model, its command bench and the per-seed link estimate |
| `benches/` | ngspice decks for the sign-off rows and their measurement scripts |
| `sizing/` | Scripts that sweep the kit's devices into sizing tables |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest checks; `tests/cases/` holds inputs the project writes itself, `tests/faults/` the planted faults |
| `doc/` | The datasheet, block notes, the model, the design review, the design failures, and `doc/plots/` with the scripts behind the datasheet's plots and table |

## Release state

naktu-ook is not released. `signoff run signoff/naktu.toml --release`, run on a clean clone of
revision d3e3527 after its CI run, printed

    FAIL  spec         39 of 43 items passed, 1322 s
    SIGNOFF FAIL naktu (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

A release lets no pending row stand unless it is marked out of reach, and four of the project's
own rows fail there: detector_pole (35.19 ps at slow against 35 ps), jitter_residual (284.4 ps at
slow with +1.5 mV against 100 ps), dac_step_mismatch (0.832 mV at one fast seed against 0.825 mV)
and offset_one_level (9.27 mV at fast against 7.9 mV, five of 40 seeds). Each has three recorded
attempts in doc/failures.rst and is not yet marked out of reach. Every binding row of the
specification is met (its sensitivity stretch row is not), and the planted faults are caught (3 of 3).
`signoff run signoff/naktu_core.toml --release` on the same clone printed
`SIGNOFF PASS naktu_core: 6 passed; not applicable: lef, rebuilt, goals`, so the drawn core is
signed off.
