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
`make test`) on revision 3e6f574 (2026-12-21) on two cores (`taskset -c 0,1`), with the core
extracted from its layout (capacitance only) in every bench, link included, and every other block
from its schematic with estimated wire loads. The datasheet (doc/datasheet.rst) holds the full
table with minimum, typical and maximum of every row, generated from the same run. Worst means
the worst over the corners or seeds that the row names; slow is ss, wcs, 1.43 V, -20 C and fast
is ff, bcs, 1.58 V, 85 C.

| Row | Limit | Corners | Result | View | Status |
|---|---|---|---|---|---|
| Bit errors, PRBS7, 2.5 Gb/s, 30 mV (bit_errors, function_typical) | 0 | tt, slow, fast | 0 at each | extracted core | met |
| Enable to ready (ready) | 200 ns | tt, slow, fast | 143.4 ns worst | extracted core | met |
| Peak-to-peak jitter at 30 mV (jitter) | 100 ps | tt, slow, fast | 6.8, 21.2, 23.1 ps | extracted core | met |
| Active power, both supplies (active_power) | 20 mW | tt | 5.35 mW | extracted core | met |
| Power-down current, both supplies (sleep_current) | 2 uA | fast | 0.863 uA | extracted core | met |
| Residual offset after calibration, decision noise in (offset_residual) | 1.5 mV | slow, fast, 20 seeds each | 0.52 mV worst | extracted core | met |
| Offset before trim, quoted (offset_untrimmed) | quoted | slow, fast, 20 seeds each | up to 13.5 mV | extracted core | printed |
| Bias settling from power-down (bias_startup) | 50 ns | tt, slow, fast | 40.1, 45.3, 35.6 ns | extracted core | met |
| Model against transistors, conversion gain at 20 mV (model_gain) | 1 dB | tt, slow, fast | 0.44, 0.48, 0.40 dB | model | met |
| Logic bench and reset test (logic_bench, logic_reset) | 0 | | 0 and 0 | RTL | met |
| Setup and hold slack at slow and fast, 5% derate (logic_setup_slack, logic_hold_slack) | 0 ns | | 0.25 and 0.11 ns | routed logic | met |
| Violations after detailed routing (logic_route) | 0 | | 0 | routed logic | met |
| Input for a bit-error ratio of 1e-12 (sensitivity), estimate from .noise | 15 mV, stretch | tt | 27.6 mV (default threshold code 4) | model | unmet |
| Bit errors at 3.2 Gb/s (bit_errors_3g2) | 0, stretch | tt, slow, fast | 0 at each | extracted core | met |

The project's own rows, from the design reviews and the block budgets:

| Row | Limit | Result | Source | Status |
|---|---|---|---|---|
| Bit errors with the threshold 1.5 mV off (bit_errors_residual) | 0 | 0 at slow and fast, +1.5 and -1.5 mV | linkres, extracted | met |
| Jitter with the threshold 1.5 mV off (jitter_residual) | 100 ps | slow: 105.9 ps at +1.5, 79.6 ps at -1.5; fast: 33.6 ps at +1.5, 81.0 ps at -1.5 | linkres, extracted | missed at slow +1.5, pending |
| Detector time constant (detector_pole) | 35 ps | 27.4 tt, 33.1 slow, 22.5 fast | ac, extracted | met |
| Base amplitude over EMF, 47.5 to 52.5 GHz (base_amplitude) | at least 0.8 | 0.903 tt, 0.839 slow, 0.950 fast | ac, extracted | met |
| Threshold over one level, t (one_level) | 0.38 to 0.62 | 0.463 tt, 0.502 slow, 0.444 fast | link, extracted | met |
| One level for each seed (offset_one_level) | 4.8 to 7.9 mV | 5.14 to 6.68 mV slow, 5.81 to 7.41 mV fast | offset, extracted | met |
| Core '1' level behind the input network (core_one_level) | 4.8 to 7.9 mV | 6.35 tt, 5.60 slow, 6.87 fast | core, naktu_core.toml | met |
| Least limiter V_CE (limiter_vce) | at least 0.4 V | 0.569 V worst | link, extracted | met |
| DAC mean step (dac_step), carry error (dac_carry_error) | 0.675 to 0.825 mV, 0.3 mV | step 0.738 tt, 0.708 slow, 0.744 fast; carry 0.066 mV worst | dac, schematic | met |
| DAC step and carry over 20 seeds at slow and fast (dac_step_mismatch, dac_carry_error_mismatch) | as above | step 0.684 to 0.799 mV; carry 0.237 mV worst | dacmm, schematic | met |
| Detector reference over temperature (idet_scale) | 70.1 to 77.5 mV | 73.8 tt, 77.0 slow, 71.3 fast | bias, schematic | met |
| Bias block settling (bias_settle) | 50 ns | 40.2 tt, 45.5 slow, 35.6 fast | bias, schematic | met |
| c2c edge mismatch, thin oxide, decision delay (c2c_*) | 20 ps, 1.32 V, 6 ns | 17.6 ps, 1.308 V, 4.45 ns worst; no decision errors | c2c, schematic | met |
| Thin oxide at wake, en toggling and iref late (lv_oxide) | 1.32 V | 1.277 V worst | startup, extracted | met |
| Loads' noise over their thermal noise (noise_load_thermal) | 0.9 to 1.1 | 0.999 tt, 0.998 slow, 1.000 fast | noise, extracted | met |
| Planted rounding cases at 2.5 steps (offset_round_under, offset_round_over and _place) | 0.5 mV | 0.432 and 0.391 mV, landed -0.019 and +0.022 mV from the boundary | offset, extracted | met |
| Model bit-error ratio at 30 mV, default threshold (model_ber_30mv) | 10^-6 | 10^-16.0 tt, 10^-19.4 slow, 10^-12.4 fast | model | met |
| Link with each offset seed's residual and one level (link_with_residual, `make link-residual`) | 100 ps, 10^-6 | jitter 31.5 ps worst, bit-error ratio 10^-9.3 worst | model on the offset seeds | met |

The chain after the detector output has a small-signal gain of 624, 558 and 644 to the c2c
comparators' inputs at tt, slow and fast, with a -3 dB bandwidth of 1.92, 1.69 and 2.23 GHz
(ac bench, extracted core, same run), since the c2c's HBT preamplifier gives 3 to 4.2 where the first release's hv pair gave
about 1. The linear path up to stage 1 has a 25 to 75% time of 47.8, 56.0 and 40.5 ps at o1.
With the threshold 1.5 mV high at slow the rising data edges still lag the falling ones by 95 ps,
57 ps of it already at o1, and stage 3 reaches only 160 mV of its 300 mV on a lone one (the
linkres waveform of the same revision), so jitter_residual misses there by 6% (doc/failures.rst
has seven attempts and the split of the skew).

The model (doc/model.rst) takes its parameters from its own block runs at each corner and
matches the transistors' detector-plus-limiter conversion gain at 20 mV within 0.48 dB. The
decision noise, taken at the c2c preamplifier's output and referred to the detector output, is
0.362, 0.315 and 0.419 mV rms at tt, slow and fast (0.390, 0.334 and 0.463 mV in the first
release), so at 30 mV the zero level's Q is 8.13 and the one level's 9.67 at tt (7.07 and 8.94
at fast). With the threshold 1.5 mV off, the model's bit-error ratio at 30 mV falls to 10^-8.2
(high) and 10^-4.8 (low) at tt, 10^-7.7 and 10^-3.9 at fast, and at the crossing ss_hot, where
the one level is least, to 10^-1.5 with the threshold high. Over the 40 offset seeds, each with
its own residual, it is 10^-9.3 at worst. A bit-error ratio of 1e-12 for every part would need
about half today's noise, which only gain ahead of the detector gives. The input for 1e-12 is
27.6 mV at tt, so the sensitivity stretch row is out of reach without that gain.

The square-law pytest (`tests/test_square_law.py`) finds the detector 10.003% under
R_L I_0 V_in^2 / (8 V_T^2) at 2 mV at tt, against its 10%. It stays in as a listed miss (pending
`square_law_typical`).

The crossed corners of process and temperature are in doc/corners.rst (`make crossings`,
revision eae414d): the ac bench now finds its operating point at every crossing, every block row
held but idet_scale at ss_hot and ff_cold, and the link with +1.5 mV of residual at ss_hot (16
bit errors) and t at ff_cold (0.377) failed.

### CPU time

The clean-clone `.ci/run` of revision 3e6f574 under `taskset -c 0,1` with an empty HOME took
55.9 minutes of wall time and 102.6 CPU-minutes (GNU time, 6116.8 s user plus 42.1 s system),
and passed (SIGNOFF OPEN for the receiver, its one miss on the pending list; SIGNOFF PASS for the
drawn core). For its first 20 minutes the other six cores ran the crossed corners and an offset
check, which share the cache. Each ngspice run is single-threaded, so with two runs on two cores
a run's wall time stands for its CPU time:

| Part | Runs | Minutes, sum | Minutes a run |
|---|---|---|---|
| offset | 42 | 32.2 | 0.63 to 1.21 (0.77 on average) |
| link | 6 | 20.1 | 3.0 to 3.8 |
| linkres | 4 | 15.7 | 3.8 to 4.0 |
| model, noise | 3, 3 | 6.0, 3.7 | model 0.7 to 3.2 |
| ac, c2c, startup, dacmm | 3, 3, 3, 40 | 2.7, 2.3, 2.6, 2.3 | |
| flow, dac, sleep, bias | 1, 3, 1, 3 | 1.2, 0.9, 0.6, 0.2 | |
| pytest | 176 tests | 1.1 | |
| planted faults | 3 | 7.8 | |

The link and linkres runs now meet their 6 CPU-minute budget and the whole run its 150; an
offset sample still takes up to 1.21 CPU-minutes against 1 (pending `offset_cpu`).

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
shortest bench at the crossed corners, the model at ss_hot, and the link with a residual at ss_hot
and ff_cold), `make feed-sweep` (ac
and the link with the feed inductance at half and one and a half times its estimate),
`make cosim`, `make logic-netlist`, `make logic` and `make sizing`. link-halfstep, crossings and
feed-sweep are records made outside CI; the crossings' results are in doc/corners.rst (revision
eae414d), and link-halfstep and feed-sweep were last run on the ten-unit core (doc/failures.rst,
doc/layout.rst), not on this revision.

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

naktu-ook is not released. `signoff run signoff/naktu.toml --release`, run on the clean clone of
revision 3e6f574 after its two-core CI run, printed

    FAIL  spec         42 of 43 items passed, 860 s
    SIGNOFF FAIL naktu (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

A release lets no pending row stand unless it is marked out of reach, and one of the project's
own rows fails there: jitter_residual, 105.9 ps at slow with the threshold 1.5 mV high against
100 ps. It has seven recorded attempts in doc/failures.rst and is a near miss, so it is not
marked out of reach. Every binding row of the specification is met (its sensitivity stretch row
is not), and the planted faults are caught (3 of 3). `signoff run signoff/naktu_core.toml
--release` on the same clone printed `SIGNOFF PASS naktu_core: 6 passed; not applicable: lef,
rebuilt, goals`, so the drawn core is signed off.
