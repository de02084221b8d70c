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

The figures below come from the `signoff run` of `make test` in a run of `.ci/run` on a clean
clone with an empty HOME (commit 1a62991), at the worst corner and temperature of the row.
Every transistor bench of the modulator's configuration simulates the extracted netlist of the
drawn first integrator (capacitance only) with the schematics of the other blocks, and the
controller drives the core through the kit's sky130_fd_sc_hd__buf_4 at transistor level. The
model rows come from the real-number model on block figures that its bench simulates at that
corner and sample. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C)
and ff_hot (ff, 1.98 V, 85 C, low R and C); rows with temperature points run -40, 27 and 85 C
at each corner.

| Row | Limit | Worst figure | Where | View | Status |
|---|---|---|---|---|---|
| loop_typ | at most 0.015 FS | 0.0000 FS | tt | extracted integ1 | met |
| loop_corners | at most 0.015 FS | 0.0063 FS | ff_hot (0.0021 at ss_cold) | extracted integ1 | met |
| power | at most 1.0 mW | 0.825 mW | tt | extracted integ1 | met |
| integ1_step | at most 1.0 mV | 11.98 mV | ff_hot, 85 C (5.07 and 7.73 mV at -40 and 27 C, 1.54 mV at tt, 85 C) | extracted | missed |
| integ1_step (drawn block alone, `signoff/integ1.toml`) | at most 1.0 mV | 11.96 mV | ff_hot (0.69 mV at tt, 0.24 mV at ss_cold) | extracted | missed |
| integ1_pm | at least 45 deg | 49.5 deg | ss_cold, 85 C | extracted | met |
| integ1_offset | within +-3 mV (3 sigma, 30 samples) | -0.52 to +0.36 mV | tt; ring amplifier's offset at the summing node, switch charge injection not included | extracted | met |
| ktc_margin | at least 6 dB | 6.46 dB | ff_hot | extracted | met |
| integ2_pm | at least 45 deg | 48.6 deg | ss_cold, -40 C | schematic | met |
| startup | at most 15 us | 9.88 us | ss_cold, -40 C | extracted integ1 | met |
| model_sndr | at least 78 dB (3 samples) | 65.7 dB | ff_hot, sample 1 (65.7 to 66.1 there, 75.7 to 77.2 at ss_cold, 80.7 to 81.7 at tt) | model | missed |
| model_dwa | at least 6 dB (3 samples) | -0.53 dB | ff_hot, sample 1 (-0.53 to 0.78 there, 6.01 to 7.54 at ss_cold, 10.4 to 10.8 at tt) | model | missed |
| model_sndr_86 (stretch) | at least 86 dB | 65.7 dB | ff_hot (best 81.7 at tt) | model | unmet, gates nothing |
| model_sfdr_90 (stretch) | at least 90 dB | 70.8 dB | ff_hot (best 89.8) | model | unmet, gates nothing |
| agreement | at most 0.005 FS, resolved in steps of one code in 64 (0.0021 FS) | 0.0021 FS | tt, vin_fs -0.4 (0 at 0 and +0.4; triangular-window difference at most 0.0015) | model against extracted integ1 | met |
| ctrl_bench | 0 failures | 0 | RTL in Icarus | RTL | met |
| ctrl_reset | 0 unknown outputs | 0 | RTL in Icarus | RTL | met |
| ctrl_setup_slow, ctrl_hold_slow | at least 0 ns | 0.505 ns, 0.591 ns | ss, 1.60 V, -40 C, 5 % derate | routed | met |
| ctrl_setup_fast, ctrl_hold_fast | at least 0 ns | 1.356 ns, 0.107 ns | ff, 1.95 V, -40 C, 5 % derate | routed | met |
| ctrl_route | 0 violations | 0 | detailed router | routed | met |

The project's own rows guard cases that the locked rows could miss:

| Row | Limit | Worst figure | Where | View | Status |
|---|---|---|---|---|---|
| loop_unfinished (SAR searches not finished at capture) | 0 | 0 | every corner | extracted integ1 | met |
| loop_quantizer (loop codes that differ from u + 2 x1 + x2 away from a threshold) | 0 | 0 | every corner | extracted integ1 | met |
| loop_x1_cm (x1 common mode less VCM, 1 ns after the end of phase 1) | within +-100 mV | -62.8 mV | ff_hot (-33.4 at tt, -16.7 at ss_cold) | extracted integ1 | met |
| loop_x2_cm (x2 common mode less VCM, the same instant) | within +-100 mV | -15.3 mV | ff_hot (-6.7 at tt, -0.6 at ss_cold) | extracted integ1 | met |
| loop_replay_x1 (largest x1 difference, transistor codes replayed through the model a cycle at a time, cycles 33 to 96) | at most 1.0 mV | 12.8 mV | ff_hot (7.8 at tt, 3.3 at ss_cold) | model against extracted integ1 | missed |
| loop_replay_x2 (the same for x2) | at most 1.0 mV | 2.96 mV | ff_hot (2.66 at ss_cold, 0.82 at tt) | model against extracted integ1 | missed |
| integ1_loss (loss of one cycle that does not scale with the step, model bench's block run) | at most 75 uV | 750 uV | ff_hot, 85 C (414 to 750 uV there, 204 to 544 uV at ss_cold, 201 to 257 uV at tt) | extracted | missed |
| integ1_gap_pm (first integrator, non-overlap gap) | at least 45 deg | 43.4 deg | ss_cold, 85 C | extracted | missed |
| integ2_settling (second integrator, 100 mV steps of both signs) | at most 1.0 mV | 0.559 mV | ff_hot, 85 C | schematic, driven by the extracted integ1 | met |
| integ2_gap_pm (second integrator, non-overlap gap) | at least 45 deg | 64.9 deg | ss_cold, 85 C | schematic | met |
| sar_code_errors (SAR alone, a quarter step either side of all 15 thresholds) | 0 | 0 | every corner and temperature | schematic | met |
| sar_done (slowest search from the rise of phase 2) | at most 25 ns | 16.6 ns | ss_cold, -40 C | schematic | met |
| clkgen_gap_31, _12, _23, _reset (non-overlap in the core) | at least 1 ns | 1.31 ns (gap_23) | ff_hot, -40 C | extracted integ1 | met |
| clkgen_lead (phase 1e off ahead of phase 1) | at least 0.5 ns | 0.72 ns | ff_hot, -40 C | extracted integ1 | met |
| model_sndr_ends (model on block figures at each temperature end, no mismatch) | at least 78 dB | 66.1 dB | ff_hot, 85 C (72.5 at -40 C; 78.5 and 73.0 at ss_cold; 80.0 and 81.7 at tt) | model | missed |
| model_sndr_nominal (model at tt, no mismatch; the model fault's row) | at least 78 dB | 82.7 dB | tt | model | met |

Every row that is missed stands in `signoff/pending` with its reason, so the verdict is
`SIGNOFF OPEN`, not `SIGNOFF PASS`. The first integrator's settling at ff_hot sets most of what
misses. There its loss of one cycle follows the sign of the step, enters x1 unshaped, and holds
the model at 65.7 to 66.1 dB, and its harmonics lie above those of the unit weights, so DWA moves
little. At ss_cold the model reads 75.7 to 77.2 dB, where it read 76.4 to 79.2 dB before integ2's
top plates sampled onto a shared node (not analysed yet). At tt the model meets 78 dB in every
sample (80.7 to 81.7 dB) and DWA takes the largest harmonic down by 10.4 to 10.8 dB. The same cause holds integ1_step and
integ1_loss open, and the design notes give every attempt.

The transistor loop converts at every corner. The agreement row compares means of 64 codes,
which resolve one code in 64 (0.0021 FS). The replay rows beside it put the transistors' own
codes through the model's equations a cycle at a time and read the largest x1 and x2
difference. They miss, because the model's x1 steps are 3 to 4 % larger than the transistors'
at the instant that the next stages sample x1, and the transistors integrate a further 1.1 mV
(tt) to 3.7 mV (ff_hot) a cycle at +0.4 FS that the block runs do not show. The power at tt is
drawn from VDDA and the three reference pins. Beside it, VDDD draws 7.3 uW in the loop run at
tt, which is the phase generator's input receivers and the controller's port buffers, because
the controller's logic is co-simulated and draws no current.

Each integrator step is measured from the settled state at the end of its own phase 2, and the
step decks run only the steps that their rows read. The loss of one cycle against step size and
sign comes from the model bench's block run (25 and 100 mV of each sign on the extracted
block, each entry read with units 0 to 6 and with units 7 to 14), which is also what the row
integ1_loss reads. `make loss_table` prints the longer table for the datasheet.

The planted faults are each caught by their row in the same run: autozero_cap_small by
ktc_margin (3.86 dB), integ2_sampling_cap_small (Cs2 drawn a tenth of its size) by
model_sndr_nominal (77.0 dB), dwa_wrap_off_by_one (the DWA rotation's wrap one place short) by
ctrl_bench (1897 failures), and unit_plate_on_neighbour by integ1's LVS.

Two decks that are no rows give figures of the design review. `signoff run` does not run them,
because no row uses them. The switch figures are from `signoff sim` at ss_cold on the schematic
after the benches learnt to find their devices by net, and the SAR figures from an earlier
landing with the same SAR:

| Deck | Figure | Value | Plan |
|---|---|---|---|
| switch_ron | Cs1 top-plate switch, worst over 0.5 to 1.3 V | 489 ohm | at most 500 ohm |
| switch_ron | unit bottom-plate switch, worst over 0.5 to 1.3 V | 2.76 kohm | at most 3 kohm |
| sar_zero | code for a zero input on all three inputs | 7 | a neighbour of mid-scale |
| sar_zero | search time from the rise of phase 2 | 19.5 ns | at most 25 ns |

## Run time

On this machine (8 cores, nproc 8), the whole of `.ci/run` took 51.3 minutes (3075 s) on a
clean clone with an empty HOME (commit 1a62991). The modulator's spec check took 48.4 minutes,
its faults 2.3 and the unit tests 0.5. signoff gives one worker a core to the runs in the order
of the rows, so the five loop runs start first and set the floor: they ended 45 to 48 minutes
in. The first integrator's configuration runs beside the modulator's and took under 2 minutes.
Every bench ran 25 to 35 % faster than in the last landing's CI (71.3 minutes, 535
core-minutes), although no bench's cycle or sample count changed, so most of the gain is the
machine's. By that ratio (377 against 535 core-minutes of simulation), the same CI on the last
landing's machine would take about 73 minutes; that is an estimate, not a run.

Each run's minutes are its wall time beside the others, one simulation a core, so they stand
for core-minutes. For the loop, the bench's own CPU count is given too.

| Bench | Runs | Core-minutes a run | Core-minutes | Plan |
|---|---|---|---|---|
| loop (model block runs, then 96 cycles of the extracted integ1 with port buffers) | 5 | 40.7 to 43.9 CPU for the transistor loop, 44.0 to 47.0 wall | 225 | at most 55 a run, 275 |
| model (block runs, then three model runs of 65,536 samples) | 19 | 2.2 to 3.1 | 49 | at most 3 a run, 48 |
| integ1_step | 9 | 1.0 to 1.8 | 11 | at most 2 a run, 42 with the next two |
| integ1_step (`signoff/integ1.toml`) | 3 | 1.2 to 1.5 | 4 | |
| integ2_step (its driver extracted) | 9 | 1.1 to 1.4 | 11 | |
| startup | 9 | 2.2 to 2.6 | 22 | at most 3.5 a run, 63 with sar_levels |
| sar_levels | 9 | 1.6 to 2.1 | 17 | |
| integ1_offset | 30 | 0.3 to 0.6 | 14 | 0.6 a run, 18 |
| clkgen | 9 | 1.4 to 1.6 | 13 | at most 1.2 a run, 25 with the next three |
| integ1_loop | 9 | 0.6 to 0.9 | 7 | |
| integ2_loop | 9 | 0.2 | 2 | |
| ktc | 3 | under 0.1 | 0 | |
| ctrl_flow (stock flow on 2 cores), ctrl_tb | 1, 1 | 5.4 wall, under 0.1 | 11 | 35 with the rest |
| DRC, LVS and extraction of integ1, faults, unit tests | | 2.3 and 0.2 wall for the faults; 0.5 | 5 | |
| Total | | | about 385 | about 505 |

The benches that this landing adds (`ringamp_op`, `ringamp2_op`, `integ2_cm`) feed no row, so
CI does not run them. `make grid` takes about 12 minutes of 8 cores (72 runs) and `make crossed`
about 15 (49 runs).

## Layout

The first integrator is drawn by `layout/integ1.tcl`, one Magic script on the kit's device
generators, and signed off in its own configuration, `signoff/integ1.toml`. The modulator's
configuration simulates its extracted netlist everywhere.

![The first integrator](doc/integ1_layout.png)

From left to right: the input, reference, phase and supply buses, the 15 DAC unit slices (each
a unit's reference-switch driver with its input and reference switches, both sides), the unit
array, and the two halves of the ring amplifier mirrored about the array's axis with their
auto-zero, coupling, load and common-mode capacitors. The array holds the 60 units of 140 fF in
5 core rows of 13 columns inside a ring of dummies whose plates are tied to vcm. Each core
column holds one group (Cs1 or Ci1, p or n side), and the columns are placed so that all four
groups share the centroid of the core. In the ring amplifier rows, a vssa track lies between
the first-stage gate's tracks and the second stage's outputs, and the common-mode sense plate
runs between vdda and vcm, because a femtofarad from either reaches the loop's most sensitive
nodes.

| Figure | Value | Run |
|---|---|---|
| DRC, Magic full rules and the kit's KLayout deck | 0 errors | `signoff run signoff/integ1.toml` in the CI run of 7a695ec |
| LVS (Magic and netgen) | match | the same run |
| Wiring capacitance (`integ1.wiring_fF`, capacitance only) | 5398 fF | the same run |
| Size | 72,689 um2 | the same run |
| Planted fault unit_plate_on_neighbour (a unit's bottom plate on its neighbour's switch) | caught by LVS | the same run |
| Planted fault autozero_cap_small (both views of the auto-zero capacitors at 0.5 pF) | caught by ktc_margin | the modulator's run |

The step deck of `signoff/integ1.toml` loads the block with integ2's input branch drawn in kit
devices (Cs2 and its six switches a side, the summing node held at vcm) and the SAR's x1 part,
so that the row is judged on the extracted block alone. At tt it reads within 8 uV of the
modulator's deck, which loads it with the schematic of integ2.

## Grid

`make grid` runs the step and loop benches of both integrators and the ring amplifiers'
operating-point benches at twelve points: tt, ss and ff at 1.62 and 1.98 V and -40 and 85 C, with
each process corner's passives (high R and C at ss, low at ff). The first integrator is its
extracted layout everywhere, integ2 its schematic. A margin column gives the lower of the
differential and common-mode loops in that phase, and the last two columns give A1 k A2 gm3
of each ring amplifier (`ringamp_op`, in uS: first-stage gain, coupling into the second stage,
second-stage gain and the output stage's gm in phase 3, the worse side).

The landed design, with integ2's shared top-plate node, from `make grid` at commit 19cfc3a:

| Process | Supply | Temp | integ1_step (mV) | integ1 phase 3 (deg) | integ1 phase 1 (deg) | integ1 gap (deg) | integ2 phase 3 (deg) | integ2 phase 1 (deg) | integ2 gap (deg) | integ2_step (mV) | integ1 A1 k A2 gm3 (uS) | integ2 A1 k A2 gm3 (uS) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.62 V | -40 C | 0.36 | 59.1 | 62.2 | 102.0 | 54.3 | 60.8 | 92.1 | 0.07 | 3417 | 5276 |
| tt | 1.62 V | 85 C | 2.31 | 67.7 | 70.0 | 70.2 | 67.3 | 72.8 | 81.1 | 0.10 | 2048 | 3160 |
| tt | 1.98 V | -40 C | 1.20 | 83.2 | 82.2 | 104.7 | 77.1 | 81.2 | 93.2 | 0.01 | 1840 | 2835 |
| tt | 1.98 V | 85 C | 2.56 | 84.7 | 85.4 | 84.5 | 82.1 | 86.5 | 87.6 | 0.06 | 1314 | 2024 |
| ss | 1.62 V | -40 C | 0.25 | 52.8 | 52.6 | 86.3 | 48.6 | 53.6 | 87.6 | 0.31 | 3397 | 4995 |
| ss | 1.62 V | 85 C | 0.56 | 53.0 | 49.5 | 43.4 | 52.3 | 51.7 | 64.9 | 0.14 | 3210 | 4710 |
| ss | 1.98 V | -40 C | 0.65 | 70.2 | 69.2 | 95.2 | 67.3 | 72.0 | 90.2 | 0.03 | 2577 | 3775 |
| ss | 1.98 V | 85 C | 0.49 | 65.7 | 61.0 | 55.7 | 66.8 | 66.9 | 74.6 | 0.05 | 2538 | 3717 |
| ff | 1.62 V | -40 C | 1.39 | 69.4 | 74.0 | 110.4 | 64.1 | 71.3 | 94.7 | 0.05 | 2786 | 4553 |
| ff | 1.62 V | 85 C | 10.35 | 84.7 | 89.6 | 90.5 | 81.8 | 88.3 | 89.3 | 0.02 | 1216 | 1988 |
| ff | 1.98 V | -40 C | 5.07 | 94.1 | 93.0 | 105.2 | 85.5 | 88.3 | 94.3 | 0.05 | 1187 | 1936 |
| ff | 1.98 V | 85 C | 11.98 | 93.1 | 94.4 | 93.9 | 88.4 | 91.8 | 91.4 | 0.56 | 830 | 1354 |

Before, at commit 8ddefdf (the last landing's design; the operating-point columns from the same
bench at 19c3c31, which changes no cell):

| Process | Supply | Temp | integ1_step (mV) | integ1 phase 3 (deg) | integ1 phase 1 (deg) | integ1 gap (deg) | integ2 phase 3 (deg) | integ2 phase 1 (deg) | integ2 gap (deg) | integ2_step (mV) | integ1 A1 k A2 gm3 (uS) | integ2 A1 k A2 gm3 (uS) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.62 V | -40 C | 0.36 | 59.1 | 63.6 | 102.0 | 54.3 | 60.8 | 92.1 | 0.06 | 3417 | 5276 |
| tt | 1.62 V | 85 C | 2.32 | 67.7 | 71.2 | 70.2 | 67.3 | 72.8 | 81.1 | 0.06 | 2048 | 3160 |
| tt | 1.98 V | -40 C | 1.20 | 83.2 | 83.1 | 104.7 | 77.1 | 81.2 | 93.2 | 0.01 | 1840 | 2835 |
| tt | 1.98 V | 85 C | 2.57 | 84.7 | 86.1 | 84.5 | 82.1 | 86.5 | 87.6 | 0.04 | 1314 | 2024 |
| ss | 1.62 V | -40 C | 0.24 | 52.7 | 54.1 | 86.3 | 48.6 | 53.6 | 87.6 | 0.34 | 3397 | 4995 |
| ss | 1.62 V | 85 C | 0.57 | 53.0 | 50.9 | 43.4 | 52.3 | 51.7 | 64.9 | 0.18 | 3210 | 4710 |
| ss | 1.98 V | -40 C | 0.65 | 70.2 | 70.3 | 95.2 | 67.3 | 72.0 | 90.2 | 0.03 | 2577 | 3775 |
| ss | 1.98 V | 85 C | 0.49 | 65.7 | 62.2 | 55.7 | 66.8 | 66.9 | 74.6 | 0.06 | 2538 | 3717 |
| ff | 1.62 V | -40 C | 1.35 | 69.4 | 75.2 | 110.4 | 64.1 | 71.3 | 94.7 | 0.05 | 2786 | 4553 |
| ff | 1.62 V | 85 C | 10.37 | 84.7 | 90.3 | 90.5 | 81.8 | 88.3 | 89.3 | 0.08 | 1216 | 1988 |
| ff | 1.98 V | -40 C | 5.10 | 94.1 | 93.6 | 105.2 | 85.5 | 88.3 | 94.3 | 0.04 | 1187 | 1936 |
| ff | 1.98 V | 85 C | 11.99 | 93.1 | 94.7 | 93.9 | 88.4 | 91.8 | 91.4 | 0.45 | 830 | 1354 |

The first integrator misses its 1 mV step wherever the transistors are fast, and at tt at
1.98 V or 85 C (1.2 to 12.0 mV), and its gap margin at ss, 1.62 V, 85 C (43.4 deg). Two
regulated local supplies for the ring amplifier's second and output stages were built and judged
on the drawn block's wiring. The first took the gap margin to 46.2 deg and ff, 1.98 V, 85 C to
9.52 mV, but took tt, 1.62 V, 85 C from 2.32 to 4.32 mV; the second held the output stage's
rest current but read 10.77 mV at ff, 1.98 V, 85 C. A phase-3 floor at a fixed ratio of the
weak pair met the ff step at ten weak devices (0.95 mV) but left 28.1 deg at ss, 1.62 V, 85 C.
Neither bias is in the design, and the design notes ("Ring amplifier bias") give every figure.
The ff step needs a phase-3 stage that drives harder than the ss loops at 85 C can take.

## Crossed corners

`make crossed` runs the short benches once at each crossing of process, supply, temperature and
passives that the specification's ranges allow and no locked corner runs. It adds these corners
to the modulator's configuration in a generated file (`build/crossed/crossed.toml`), so the first
integrator is its extracted layout and integ2 its schematic, and it runs each point without
mismatch samples. The table comes from `make crossed` at commit cde4b5d (the landed design; the
grid tool's parser was extended at 19cfc3a and the table written again from the same logs with
`--tabulate`). integ1_loss and the model SNDR are the model bench's block run and nominal model
at the crossing. sar_zero is not in the set, and its last figures are from an earlier landing
with the same SAR.

| Process | Supply | Temp | R and C | integ1_step (mV) | integ1_loss (uV) | model SNDR (dB) | integ1_pm (deg) | integ1 gap (deg) | integ2_pm (deg) | integ2 gap (deg) | integ2_settling (mV) | startup (us) | clkgen least gap (ns) | clkgen_lead (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 1.98 V | -40 C | high | 0.65 | 53.7 | 85.4 | 69.2 | 95.2 | 67.3 | 90.2 | 0.03 | 9.86 | 2.54 | 1.57 |
| ff | 1.62 V | 85 C | low | 10.35 | 665.7 | 68.9 | 84.7 | 90.5 | 81.8 | 89.3 | 0.02 | 9.83 | 1.47 | 0.74 |
| ss | 1.62 V | -40 C | low | 0.90 | 822.6 | 65.9 | 48.0 | 83.2 | 39.4 | 84.8 | 0.74 | 9.87 | 1.83 | 0.91 |
| ff | 1.98 V | 85 C | high | 45.62 | 2148.3 | 54.5 | 94.5 | 94.2 | 91.5 | 92.1 | 17.12 | 9.87 | 2.64 | 1.60 |
| ff | 1.62 V | -40 C | high | 9.08 | 1028.1 | 67.7 | 82.7 | 104.4 | 80.5 | 93.7 | 0.28 | 9.82 | 2.62 | 1.55 |
| sf | 1.62 V | -40 C | high | 2.12 | 146.3 | 81.6 | 61.0 | 93.7 | 60.9 | 90.3 | 0.12 | 9.83 | 2.27 | 1.30 |
| fs | 1.62 V | -40 C | high | 2.04 | 152.3 | 78.7 | 66.2 | 104.7 | 64.6 | 93.1 | 0.34 | 9.85 | 3.44 | 2.11 |

Most crossings miss (signoff/pending, crossed-corners). The first integrator's step falls
short wherever the transistors are fast, by 45.6 mV with slow passives at 1.98 V and 85 C, and
its loss misses at six crossings of seven, and the nominal model misses 78 dB at four. With slow transistors and fast passives the second
integrator's phase-3 common-mode loop keeps 39.4 deg and the model reads 65.9 dB, and with fast
transistors and slow passives the second integrator's step reads 17.1 mV, because its driver,
the first integrator, is 45.6 mV short there. The clock generator, start-up and the first
integrator's margins hold at every crossing.

## Running it

You need the tools of this machine's image: ngspice 45 with its XSPICE code models and the
Icarus shim (`ivlng.so`), Icarus Verilog, Magic, netgen and KLayout, Yosys and OpenROAD with
the stock OpenROAD flow under `$FLOW_HOME` (the controller's flow), Python 3 with pip, the
SKY130 PDK under `$PDK_ROOT`, and `signoff`. `signoff` is the project's sign-off: it runs every bench at its corners and holds
each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Run the whole modulator on transistors at the typical corner and +0.4 FS (the controller is
co-simulated), with the model beside it:

    make loop
    make loop CORNER=ss_cold VIN=-0.4

The model's block runs take about 4 minutes and the transistor loop about 52 minutes of one
core with the extracted first integrator. The controller reports every eighth sample as it goes
(`hoopring_ctrl: sample 8 at 1305 ns`).

Print the integrators' loss tables at one corner (15 to 18 minutes of one core):

    make loss_table CORNER=tt

Run the step and loop benches of both integrators at the twelve points of the grid (tt, ss and
ff at 1.62 and 1.98 V and -40 and 85 C), or the short benches at the crossings of passives that
no locked corner runs. Each is one simulation a core, outside CI (the grid takes about 12
minutes of 8 cores):

    make grid
    make grid GRID_POINTS=ff_1.98V_85C,ss_1.62V_85C GRID_BENCHES=integ1_step
    make crossed

Both print their table and write it, with every figure, to `build/grid/` or `build/crossed/`.

Draw the first integrator (Magic, about 3 s) and plot it:

    make layout
    make png

Pass the tests (unit tests of the measurement code, then `signoff run` on every configuration
in `signoff/`, then the list of open items):

    make test

Make the datasheet's plots from their own simulations (about an hour of two cores, most of it
the three extracted step runs; `make plots PLOTS=spectrum` makes one), and write its rows tables
from the reports of a whole sign-off run:

    make plots
    python3 doc/rows.py

These commands install the Python packages they need (`requirements.txt`) and build the
co-simulation image first. You can run one bench at one corner with
`make sim BENCH=integ1_step CORNER=ss_cold`.

## Files

| Folder | Contents |
|---|---|
| `cells/` | One block a file as a SPICE subcircuit: `ringamp`, `integ1`, `integ2`, `sar`, `clkgen`, and the analog top `hoopring_core` |
| `layout/` | `integ1.tcl`, the Magic script that draws the first integrator, and `png.py`, which plots it |
| `rtl/` | The controller (`hoopring_ctrl.sv`), its self-checking testbench, its co-simulation wrapper and its ngspice subcircuit with the kit's port buffers |
| `model/` | The real-number model of the loop (`hoopring_model.sv`), run in Icarus around the controller's RTL |
| `flow/` | The controller's stock OpenROAD flow on sky130_fd_sc_hd: settings, constraints and the script that prints its slack |
| `benches/` | ngspice decks and the Python measurement scripts that sign-off runs, the loop and model benches among them |
| `signoff/` | `hoopring.toml` (the modulator), `integ1.toml` (the drawn first integrator), their locked limits, and `pending`, the list of open items |
| `tests/` | Unit tests of the measurement code, with their input cases in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | The datasheet and its plots, the scripts that make them, the design review and the design notes |

The datasheet (`doc/datasheet.md`) is the user guide. The design review
(`doc/design_review.rst`) lists every finding against the plan with the test or run that covers
it, and the design notes (`doc/design_notes.rst`) keep each design failure met while building,
with its cause and fix.
