# hoopring

hoopring is a 10 MS/s second-order feed-forward delta-sigma modulator on SKY130, the baseband
ADC of a narrowband IoT receiver. It aims at 78 dB SNDR over a 78 kHz band at an oversampling
ratio of 64. Each sample takes three phases of a 50 MHz clock: the quantizer samples the input
and both integrators (phase 1), it converts while both ring amplifiers reset and auto-zero
(phase 2), and the integrators amplify with the new DAC code (phase 3). The two switched-capacitor
integrators are built on self-biased ring amplifiers. A 4-bit asynchronous SAR quantizer sums the
input and both integrator outputs passively (weights 1, 2, 1), and a SystemVerilog controller
sequences the phases and rotates the 15 DAC units by data-weighted averaging. The loop realises
V = U + (1 - z^-1)^2 Q.

```
 VINP/VINN ──100 Ω──┬──────────────────────────────────────────┐ u
                    │                                          │
              ┌─────▼──────┐ x1   ┌────────────┐ x2            │
              │ integ1     ├──┬──►│ integ2     ├──┐            │
              │ ring amp,  │  │   │ ring amp,  │  │            │
              │ 15-unit DAC│  │   │ Cs2, Ci2   │  │            │
              └─────▲──────┘  │   └────────────┘  │            │
                    │ sel     │ x1 (weight 2)     │ x2 (1)     │ u (1)
              ┌─────┴──────┐  └───────────┐  ┌───┘  ┌─────────┘
  CLK 50 MHz ►│ controller │◄── D[3:0] ───┴──┴──────┴─ sar: 1:2:1 array,
  RST_N,DWA_EN│ (Icarus)   │                          double-tail comparator,
              └─────┬──────┘                          asynchronous bit logic
                    │ p1 p2 p3 ──► clkgen ──► Φ1 Φ1e Φ2 Φ3 to every block
                    └──► DOUT[3:0], DV
```

## Results

Every figure below comes from the schematic netlists (no block is drawn yet), from the
`signoff run` of `make test` in CI, at the worst corner and temperature of the row. The
corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V,
85 C, low R and C); rows with temperature points run -40, 27 and 85 C at each corner.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| loop_typ | at most 0.015 FS | 0.0000 FS | tt | met |
| loop_corners | at most 0.015 FS | 0.0021 FS | ff_hot (0.0000 at tt and ss_cold) | met |
| power | at most 1.0 mW | 0.735 mW | tt | met |
| integ1_step | at most 1.0 mV | 2.56 mV | ff_hot, -40 C | missed (1.86 mV at ss_cold, -40 C; met at the other seven points) |
| integ1_pm | at least 45 deg | 58.0 deg | ss_cold, 85 C | met |
| integ1_offset | within +-3 mV (3 sigma, 30 samples) | -0.52 to +0.46 mV | tt | met |
| ktc_margin | at least 6 dB | 6.46 dB | ff_hot | met |
| integ2_pm | at least 45 deg | 55.6 deg | ss_cold, 85 C | met |
| startup | at most 15 us | 9.88 us | ss_cold, -40 C | met |
| model_sndr, model_dwa, agreement | | | | not built (the model) |
| model_sndr_86, model_sfdr_90 (stretch) | | | | not built (the model) |
| ctrl_bench, ctrl_reset, ctrl_setup/hold_slow/fast, ctrl_route | | | | not built (the controller's bench and flow) |

The project's own rows guard cases that the locked rows could miss:

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| loop_unfinished (SAR searches not finished at capture) | 0 | 0 | every corner | met |
| loop_quantizer (loop codes that differ from u + 2 x1 + x2 away from a threshold) | 0 | 0 | every corner | met |
| sar_code_errors (SAR alone, a quarter step either side of all 15 thresholds) | 0 | 0 | every corner and temperature | met |
| sar_done (slowest search from the rise of phase 2) | at most 30 ns | 16.8 ns | ss_cold, -40 C | met |
| integ1_gap_pm (first integrator, non-overlap gap) | at least 45 deg | 36.6 deg | ss_cold, 85 C | missed |
| integ2_gap_pm (second integrator, non-overlap gap) | at least 45 deg | 50.9 deg | ss_cold, 85 C | met |

Every row that is missed or not built stands in `signoff/pending` with its reason, so the
verdict is `SIGNOFF OPEN`, not `SIGNOFF PASS`. The power at tt is drawn from VDDA and the three
reference pins. Beside it, VDDD draws 0.40 uW in the loop run, which is only clkgen's input
receivers, because the co-simulated controller draws no current.

Two decks that are no rows give figures of the design review (schematic, `signoff sim` at
ss_cold):

| Deck | Figure | Value | Plan |
|---|---|---|---|
| switch_ron | Cs1 top-plate switch, worst over 0.5 to 1.3 V | 489 ohm | at most 500 ohm |
| switch_ron | unit bottom-plate switch, worst over 0.5 to 1.3 V | 2.76 kohm | at most 3 kohm |
| sar_zero | code for a zero input on all three inputs | 7 | a neighbour of mid-scale |
| sar_zero | search time from the rise of phase 2 | 19.5 ns | at most 30 ns |

Run time, on a machine of 8 cores at 2.0 GHz: the whole of `.ci/run` took 29.9 minutes (1793 s),
just within the plan's 30 minutes. Its `signoff run` took 29.7 minutes, set by the three loop
runs, which took 28.0 (tt), 29.7 (ss_cold) and 27.2 (ff_hot) minutes of one core each while the
other benches ran beside them. The benches' run times add up to about 200 minutes (loop 85,
sar_levels 67, startup 16, integ1_step 16, the rest 19). A loop run (96 cycles after a 0.5 us
reset) at tt took 21.5 CPU minutes (1288 s) on that machine beside five other runs, four times
the plan's 5 minutes. That miss stands in `signoff/pending`. On a 2-core machine the same CI
should take some 100 minutes, an estimate that was not run. The loop deck runs with KLU and
device bypass, and the time-outs are 60 minutes for the loop and 15 for the SAR deck (which
took up to 7.9 minutes a run in CI); the design notes give the reasons and the figures.

## Running it

You need the tools of this machine's image: ngspice 45 with its XSPICE code models and the
Icarus shim (`ivlng.so`), Icarus Verilog, Magic, netgen and KLayout, Python 3 with pip, the
SKY130 PDK under `$PDK_ROOT`, and `signoff`. `signoff` is the project's sign-off: it runs every bench at its corners and holds
each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Run the whole modulator on transistors at the typical corner (the controller is co-simulated):

    make loop

A run takes about 25 minutes of one core, and the controller reports every eighth sample as it
goes (`hoopring_ctrl: sample 8 at 1305 ns`).

Draw the first integrator (Magic, about 3 s) and plot it:

    make layout
    make png

Pass the tests (unit tests of the measurement code, then `signoff run` on every configuration
in `signoff/`, then the list of open items):

    make test

Both commands install the Python packages they need (`requirements.txt`) and build the
co-simulation image first. You can run one bench at one corner with
`make sim BENCH=integ1_step CORNER=ss_cold`.

## Files

| Folder | Contents |
|---|---|
| `cells/` | One block a file as a SPICE subcircuit: `ringamp`, `integ1`, `integ2`, `sar`, `clkgen`, and the analog top `hoopring_core` |
| `layout/` | `integ1.tcl`, the Magic script that draws the first integrator, and `png.py`, which plots it |
| `rtl/` | The controller (`hoopring_ctrl.sv`), its co-simulation wrapper and its ngspice subcircuit |
| `benches/` | ngspice decks and the Python measurement scripts that sign-off runs |
| `signoff/` | `hoopring.toml` (the modulator), `integ1.toml` (the drawn first integrator), their locked limits, and `pending`, the list of open items |
| `tests/` | Unit tests of the measurement code, with their input cases in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | The design review, the design notes, the layout plot |

The design review (`doc/design_review.rst`) lists every finding against the plan with the test
or run that covers it, and the design notes (`doc/design_notes.rst`) keep each design failure
met while building, with its cause and fix. The datasheet is not written yet.
