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

RESULTS_TABLE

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
