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

RESULTS_TABLE

## Running it

You need the tools of this machine's image: ngspice 45 with its XSPICE code models and the
Icarus shim (`ivlng.so`), Icarus Verilog, Python 3 with pip, the SKY130 PDK under `$PDK_ROOT`,
and `signoff`. `signoff` is the project's sign-off: it runs every bench at its corners and holds
each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Run the whole modulator on transistors at the typical corner (the controller is co-simulated):

    make loop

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
| `rtl/` | The controller (`hoopring_ctrl.sv`), its co-simulation wrapper and its ngspice subcircuit |
| `benches/` | ngspice decks and the Python measurement scripts that sign-off runs |
| `signoff/` | `hoopring.toml`, the locked limits and `pending`, the list of open items |
| `tests/` | Unit tests of the measurement code, with their input cases in `tests/cases/` |
| `doc/` | The design review, the design notes |

The blocks are documented in `doc/`. The design review (`doc/design_review.rst`) lists every
finding against the plan with the test or run that covers it, and `doc/design_notes.rst` keeps
each design failure met while building, with its cause and fix.
