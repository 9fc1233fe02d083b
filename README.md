# naktu-ook

naktu-ook is the back end of a duty-cycled 50 GHz on-off-keying receiver in IHP SG13G2, at
transistor level. It takes the LNA's differential output and gives unretimed CMOS data at
2.5 Gb/s, calibrated within 200 ns of enable. A square-law push-push detector of npn13G2 units,
with a matched dummy branch that carries the same quiescent current, feeds a dc-coupled
three-stage limiter and a CML-to-CMOS stage on the 1.2 V supply. At every enable a
successive-approximation search trims the offset through a 6-bit DAC while the transmitter is
still silent, then moves the threshold up by a pin-set step and raises ready.

```
              vcc 1.5 V                                                 vddl 1.2 V
  inp ─┤├─┬───┬─ main pair ─┐ detp ┌──────┐  ┌─────────┐  ┌──────┐
          │tank│  16 + 16    ├─────►│ lim1 ├─►│ lim2, 3 ├─►│ c2c  ├──► data ──┐
  inn ─┤├─┴───┴─ dummy 32  ─┘ detn └──────┘  └─────────┘  └──────┘           │ comparator
           idet (centre tap)    ▲ ▲ trim DAC ◄── trim[5:0] ◄── naktu_cal ◄────┘ while searching
  iref ──► bias: PTAT core, iref mirrors, level shifts, bias_ok ──► naktu_cal ◄── clk, en, thr[2:0]
  en ────► bias                                                    ready, trim[5:0], run ──►
```

## Results

All figures below come from one `signoff run signoff/naktu.toml` in a clean clone (the CI run of
2026-12-20), on the schematic with estimated wire loads. The revision after that run changed only
the pending list, the documents and how the dac bench's step errors are read. Nothing is drawn
or extracted yet, and the model is not built, so no figure comes from either. Worst means the
worst over the corners or samples that the row names.

| Row | Limit | Corners | Result (schematic) | Status |
|---|---|---|---|---|
| Bit errors, PRBS7, 2.5 Gb/s, 30 mV, typical (function_typical) | 0 | tt | 0 | met |
| Bit errors, PRBS7, 2.5 Gb/s, 30 mV (bit_errors) | 0 | tt, slow, fast | 0 at each | met |
| Enable to ready (ready) | 200 ns | tt, slow, fast | 133.4 ns worst | met |
| Peak-to-peak jitter at 30 mV (jitter) | 100 ps | tt, slow, fast | 27.9, 77.7, 22.4 ps | met |
| Active power, both supplies (active_power) | 20 mW | tt | 3.96 mW | met |
| Power-down current, both supplies (sleep_current) | 2 uA | fast | 0.92 uA (vcc 0.03, vddl 0.89) | met |
| Residual offset after calibration (offset_residual) | 1.5 mV | slow, fast, 20 seeds each | 1.18 mV worst (slow, seed 2), 0.02 to 1.18 mV | met |
| Offset before trim, quoted (offset_untrimmed) | stretch | slow, fast, 20 seeds each | 8.26 mV worst, 0.18 to 8.26 mV | printed |
| Bias settling from power-down (bias_startup) | 50 ns | tt, slow, fast | 23.8, 34.7, 17.3 ns | met |
| Model against transistors, gain at 20 mV (model_gain) | 1 dB | | not built | pending |
| Logic bench failures (logic_bench) | 0 | | 0 | met |
| Unknown outputs after reset, Icarus (logic_reset) | 0 | | 0 | met |
| Setup and hold slack, route violations (logic_*) | | | flow not run | pending |
| Sensitivity for BER 1e-12 (sensitivity) | 15 mV, stretch | tt | not built | pending |
| Bit errors at 3.2 Gb/s (bit_errors_3g2) | 0, stretch | tt, slow, fast | 0 at each | met, gates nothing |

The project's own rows, from the design review and the block budgets:

| Row | Limit | Result (schematic) | Status |
|---|---|---|---|
| Base amplitude over EMF (base_amplitude) | at least 0.8 | 0.793 tt, 0.751 slow, 0.822 fast | missed at tt and slow |
| Threshold over one level, t (one_level) | 0.38 to 0.62 | 0.507 tt, 0.509 slow, 0.536 fast | met |
| One level for each seed (offset_one_level) | 4.8 to 7.9 mV | 5.17 to 6.81 mV over 40 seeds | met |
| Least limiter V_CE (limiter_vce) | at least 0.4 V | 0.588 V worst | met |
| DAC carry error (dac_carry_error, 20 seeds too) | 0.3 mV | under 0.001 mV without mismatch, 0.157 mV worst over 20 seeds at slow and fast | met (see below) |
| DAC mean step (dac_step) | 0.675 to 0.825 mV | 0.761 tt, 0.850 slow, 0.669 fast | missed at slow and fast |
| c2c edge mismatch (c2c_edge_mismatch) | 20 ps | 1.7, 17.9, 19.5 ps | met |
| c2c thin-oxide voltage (c2c_lv_oxide) | 1.32 V | 1.294, 1.267, 1.340 V | missed at fast |
| Largest c2c thin-oxide voltage at wake (lv_oxide) | 1.32 V | 1.265 V worst | met |
| Bias block in power-down (bias_sleep) | 100 nA | 28.4 nA worst | met |
| bias_ok and ready without iref | never | never | met |

In that run the dac_carry_error row was refused because figures of a few nV looked like a missing
unit prefix. The dac bench now lists them in as_printed, and a development run of the row and its
planted fault at tt and fast passed.

The square-law pytest (`tests/test_square_law.py`) finds the detector 8.5 to 8.8% under
R_L I_0 V_in^2 / (8 V_T^2) from 2 to 20 mV at tt, inside its 10%.

One link run at tt takes about 21 minutes of one core (the 51 ns of 50 GHz carrier take most of
it), against the 8 minutes that were planned. A CI run took 61 minutes on this 8-core machine
(410 minutes of CPU), against an aim of 30 minutes.

Figures not yet met, and every part of the specification not built yet, stand in
`signoff/pending`, which CI prints at the end of every run.

## Commands

| Command | What it does |
|---|---|
| `make link` | Builds the logic library and runs the receiver end to end at tt: wake, calibration and one PRBS7 period at 2.5 Gb/s and 30 mV. It prints bit errors, jitter, enable-to-ready time and active power. |
| `make test` | What CI runs: builds everything from source, runs the pytest suite, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. |

Other targets: `make cosim` (Verilator library for d_cosim), `make logic-netlist` (the logic
mapped to sg13g2_stdcell as SPICE), `make logic` (the logic bench and reset test), `make sizing`
(device tables in `build/sizing/`).

## Sign-off

The project needs the `signoff` command, which judges every row of `signoff/naktu.toml` and
the locked specification rows it includes, at the corners those rows name. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, so the design is not finished.

The project also needs ngspice 45 (with XSPICE d_cosim), Verilator, Icarus Verilog, Yosys with
read_slang, and the IHP SG13G2 kit under `PDK_ROOT`. `.ci/run` checks that they are present and
installs the Python packages in `requirements.txt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block: tank model, detector, core, limiter, bias, DAC, c2c, and the levels above (`naktu_afe`, `naktu_rx`) |
| `rtl/` | Calibration logic, its d_cosim wrapper, testbenches, synthesis script |
| `benches/` | ngspice decks for the sign-off rows and their measurement scripts |
| `sizing/` | Scripts that sweep the kit's devices into sizing tables |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest checks; `tests/cases/` holds inputs the project writes itself, `tests/faults/` the planted faults |
| `doc/` | Block notes, the design review and the design failures met so far |
