# hoopring datasheet

hoopring is a second-order feed-forward delta-sigma modulator for SKY130. It samples at
10 MS/s with an oversampling ratio of 64, so its signal band is 78.125 kHz, and it is meant as
the baseband ADC of a narrowband IoT receiver, with a target of 78 dB SNDR in that band.

Each sample takes three phases of a 50 MHz clock. In phase 1 the quantizer samples the input
and both integrator outputs. In phase 2 it converts while both ring amplifiers reset and
auto-zero. In phase 3 the integrators amplify with the new DAC code. The two switched-capacitor
integrators are built on self-biased ring amplifiers, so the IP needs no bias current from you.
A 4-bit asynchronous SAR quantizer sums the input and both integrator outputs passively in its
own sampling array (weights 1, 2, 1). A controller in SystemVerilog sequences the phases and
rotates the 15 DAC units of the first integrator by data-weighted averaging (DWA). The loop
realises V = U + (1 - z^-1)^2 Q.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VINP, VINN | input | Differential analog input, centred on VCM |
| VREFP, VREFN | input | DAC and quantizer references, 1.3 V and 0.5 V |
| VCM | input | Common-mode reference, 0.9 V |
| VDDA | supply | Analog supply of the integrators, the SAR and the phase generator |
| VDDD | supply | Supply of the controller and of the phase generator's input receivers |
| VSSA | ground | Common ground |
| CLK | input | 50 MHz clock, VDDD levels |
| RST_N | input | Active-low reset, VDDD levels |
| DWA_EN | input | High to rotate the DAC units by DWA, low for plain thermometer selection |
| DOUT[3:0] | output | Output code, offset binary 0 to 15, VDDD levels |
| DV | output | High for one CLK period when a new DOUT is registered |

The analog core (`hoopring_core`) contains 20 pF of MIM decoupling on each of VREFP, VREFN and
VCM, sized for a reference source of 50 ohm. Between the controller and the core run
the phase requests (p1, p2, p3, irst_req), the unit selects sel[14:0] and the SAR's code
d[3:0] with its ready flag (rdy). You do not drive these yourself.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| VREFP | | 1.3 | | V |
| VCM | | 0.9 | | V |
| VREFN | | 0.5 | | V |
| Reference source resistance | | 50 | | ohm |
| Full scale, differential | | 1.6 | | V peak-to-peak |
| Input source resistance, each side | | 100 | | ohm |
| CLK frequency | | 50 | | MHz |
| CLK edges | | 0.5 | | ns |
| Output sample rate | | 10 | | MS/s |
| Load on DOUT and DV | | 10 | | fF |

Full scale (FS) is the DAC's extreme levels, +-0.8 V differential. An input u in FS is applied
as VINP = VCM + 0.4 u and VINN = VCM - 0.4 u. A code k stands for (2k - 15)/15 FS, so one step
of the quantizer is 2/15 FS (106.7 mV). The SAR
switches its groups to VREFP and VREFN rather than to the supplies, so its thresholds follow
full scale and not VDDA.

The corners used for sign-off are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C)
and ff_hot (ff, 1.98 V, 85 C, low R and C). Rows marked with temperature points are run at -40,
27 and 85 C at each of these corners.

## Phase timing

The controller divides CLK into five slots of 20 ns. The phase generator turns its three
one-hot requests into non-overlapping phases with at least 1 ns between any two, and opens the
top-plate switches (phase 1e) at least 0.5 ns before the bottom-plate switches so that the
sampling is bottom-plate sampling.

| Slots | Phase | First integrator | Second integrator | SAR | Ring amplifiers |
|---|---|---|---|---|---|
| 0 | 1, sample | Cs1 samples u, Ci1 holds x1 | Cs2 samples x1, Ci2 holds x2 | Array samples u, x1 and x2 | Hold x1 and x2 against the sampling load |
| 1 and 2 | 2, convert | Cs1 and Ci1 float | Cs2 and Ci2 float | 4-bit asynchronous search | Reset and auto-zero, common-mode feedback refreshed |
| 3 and 4 | 3, amplify | Cs1 bottom plates to VREFP or VREFN by sel, charge into Ci1 | Charge into Ci2 | Idle, holds its code | Amplify |

The SAR must finish within 25 ns of the rise of phase 2, which lasts about 39 ns, because the
controller's timing constraints leave the rest of phase 2 to its DWA logic. The controller
captures the SAR code at the clock edge that starts slot 3 and registers DOUT, DV and
the unit selects at that edge, so the selects settle before phase 3 rises. DV is high for that
one clock period, so you read DOUT at the next rising edge of CLK, or at any time until the
next DV.

## Reset and start-up

While RST_N is low, the controller holds phase 2 and asserts an integrator reset that clears
Ci1 and Ci2, and the ring amplifiers bias themselves and auto-zero. The release of RST_N is
synchronised to CLK by two flip-flops, and the first phase-1 request rises at the third rising
edge of CLK after the release.

Keep RST_N low until the supplies are up and the ring amplifiers have settled. The startup row
below bounds the time from the start of a 10 us supply ramp until both amplifiers' supply
current and auto-zeroed outputs are within 10 % and 10 mV of their final values, held in
phase 2. The loop benches release RST_N 0.5 us into a run whose supplies are already up.

With DWA_EN high, each code k selects the next k units after those of the previous sample, so
every unit is used equally often and unit mismatch is shaped out of the band. With DWA_EN low,
code k selects units 0 to k - 1. DWA_EN is meant to be tied. It is read at each capture.

## Performance

The rows below are those of both sign-off configurations. `signoff/hoopring.toml` judges the
modulator and its blocks, and simulates the extracted netlist of the drawn first integrator
(capacitance only) in every bench that contains it, with the schematics of the other blocks.
`signoff/integ1.toml` judges the drawn first integrator alone. The view of each row says
which blocks were extracted. A row that is missed or not built stands on the project's pending
list, and its reason follows each table.

The power row is drawn from VDDA and the three reference pins. The VDDD power of the loop run
is reported beside it. It covers the phase generator's input receivers and the controller's
port buffers (sky130_fd_sc_hd__buf_4 at transistor level), but not the controller's logic,
which is co-simulated in Icarus and draws no current.

The SNDR comes from the real-number model (model/hoopring_model.sv), which runs the loop's
equations on block figures simulated at each corner and mismatch sample: both integrators' gain
and loss of one cycle against step size and sign, the first integrator's residual offset, the
DAC unit weights, the SAR thresholds, the quantizer's offset, and an estimate of kT/C and
amplifier noise. Each DAC unit's weight is the charge that its bottom plate delivers into the
summing node of the extracted first integrator, so it includes the unit's wiring (6.2 to 7.5 fF
a unit, a +-0.44 % pattern that repeats every third unit). Each loss entry is read once with
units 0 to 6 and once with units 7 to 14 selected, and their mean holds no unit weight. Every
block run of one mismatch sample takes the same draw of each device, so that a sample is one
die.

The loop bench runs the model beside the transistor loop from the same reset state. The
agreement row compares the mean of the last 64 codes at three DC inputs. The mean moves in steps
of one code in 64 (0.0021 FS), so the bench also replays the transistors' own codes through the
model's equations, a cycle at a time from the transistors' sampled x1 and x2, and reports the
largest difference of each over cycles 33 to 96 (rows loop_replay_x1 and loop_replay_x2). A
first-integrator gain 2 % off moves x1 by about 1 mV there.

### Loss of one cycle

You can print both integrators' loss of one cycle against step size and sign with
`make loss_table CORNER=...` (extracted first integrator, schematic of the second, 0.2 ns
maximum step). Each first-integrator entry is the mean of two readings, one with units 0 to 6
and one with units 7 to 14 selected, each after an equal step with the same units, and each
second-integrator entry is the last of three equal steps. The
loss is x1(n+1) - x1(n) - (u - v), read from the settled state before phase 3, for the first
integrator, and the same for x2 with x1 as sampled. The table below was printed by that target
at each corner's own temperature (tt 27 C, ss_cold -40 C, ff_hot 85 C), in uV:

| Step (mV) | integ1 tt | integ2 tt | integ1 ss_cold | integ2 ss_cold | integ1 ff_hot | integ2 ff_hot |
|---|---|---|---|---|---|---|
| +10 | -90.1 | 56.1 | -140.2 | 21.8 | -175.5 | 23.8 |
| +25 | 23.1 | 140.0 | 19.8 | 72.3 | -450.0 | 66.3 |
| +50 | 161.7 | 279.4 | -55.4 | 141.2 | -1177.2 | 126.9 |
| +100 | 367.4 | 537.8 | 159.9 | 261.3 | -3331.8 | 134.4 |
| +150 | 444.0 | 820.0 | 150.9 | 365.2 | -5406.7 | -169.6 |
| +215 | 264.0 | | -380.1 | | -7982.2 | |
| -10 | -225.2 | -56.4 | -241.7 | -24.0 | -61.4 | -28.6 |
| -25 | -344.4 | -140.4 | -231.1 | -72.8 | 152.0 | -50.8 |
| -50 | -557.1 | -282.0 | -88.3 | -141.9 | 805.7 | -124.9 |
| -100 | -823.5 | -547.4 | -255.1 | -259.9 | 2880.7 | -127.0 |
| -150 | -978.5 | -830.3 | -649.9 | -369.4 | 4854.3 | 165.1 |
| -215 | -726.9 | | -284.3 | | 7403.9 | |

A loss that scales with the step is a gain error and costs nothing in band. The part that is
left at a zero step, through the 10 and 25 mV entries, is 166 uV at tt, 249 uV at ss_cold and
204 uV at ff_hot. The 215 mV entries take x1 to +-430 mV, beyond the +-150 mV that it spans in
the loop. The row integ1_loss reads the same quantity from the model bench's shorter run (25 and
100 mV steps at 1 ns), at both temperature ends and 27 C of every corner.

<!-- rows: generated by doc/rows.py from here on; edit that script, not this part -->

This part is generated by doc/rows.py from the report.json of each configuration's sign-off run, the rows of its configuration and the pending list. Each row's view is read from the netlist that signoff wrote for its bench.

### Configuration hoopring

From the CI run of commit 1a62991: `signoff run signoff/hoopring.toml`, verdict OPEN, report written 2026-12-21 14:22 UTC.

Rows of the specification:

| Row | Limit | Worst figure | Where | All values | View | Status |
|---|---|---|---|---|---|---|
| loop_typ | at most 0.015 FS | 0 FS | tt, vin_fs 0.4 | 1 value | extracted integ1 | met |
| loop_corners | at most 0.015 FS | 0.00625 FS | ff_hot, vin_fs 0.4 | 0 to 0.00625 (3 values) | extracted integ1 | met |
| power | at most 1 mW | 0.8252 mW | tt, vin_fs 0.4 | 1 value | extracted integ1 | met |
| agreement | at most 0.005 FS | 0.002083 FS | tt, vin_fs -0.4 | 0 to 0.002083 (3 values) | extracted integ1 | met |
| integ1_step | at most 1 mV | 11.98 mV | ff_hot, 85 C | 0.2469 to 11.98 (9 values, 4 outside) | extracted | missed |
| integ1_pm | at least 45 deg | 49.5 deg | ss_cold, 85 C | 49.5 to 93.11 (9 values) | extracted | met |
| integ1_offset | -3 to 3 mV (3 sigma of 30 samples) | -0.5216 mV | tt, 3 sigma of 30 samples; ring amplifier's offset at the summing node, switch charge injection not included | -0.5216 to 0.364 (2 values) | extracted | met |
| ktc_margin | at least 6 dB | 6.459 dB | ff_hot | 6.459 to 7.582 (3 values) | extracted | met |
| integ2_pm | at least 45 deg | 48.65 deg | ss_cold, -40 C | 48.65 to 88.44 (9 values) | schematic | met |
| startup | at most 15 us | 9.877 us | ss_cold, -40 C | 9.843 to 9.877 (9 values) | extracted integ1 | met |
| model_sndr | at least 78 dB (each of 3 samples) | 65.68 dB | ff_hot, sample 1 | 65.68 to 81.72 (9 values, 6 outside) | model | missed |
| model_dwa | at least 6 dB (each of 3 samples) | -0.53 dB | ff_hot, sample 1 | -0.53 to 10.77 (9 values, 3 outside) | model | missed |
| model_sndr_86 (stretch) | at least 86 dB (each of 3 samples) | 65.68 dB | ff_hot, sample 1 | 65.68 to 81.72 (9 values, 9 outside) | model | stretch, missed |
| model_sfdr_90 (stretch) | at least 90 dB (each of 3 samples) | 70.84 dB | ff_hot, sample 1 | 70.84 to 89.85 (9 values, 9 outside) | model | stretch, missed |
| ctrl_bench | at most 0 | 0 | tt | 1 value | RTL | met |
| ctrl_reset | at most 0 | 0 | tt | 1 value | RTL | met |
| ctrl_setup_slow | at least 0 ns | 0.505 ns | tt | 1 value | routed netlist | met |
| ctrl_hold_slow | at least 0 ns | 0.5905 ns | tt | 1 value | routed netlist | met |
| ctrl_setup_fast | at least 0 ns | 1.356 ns | tt | 1 value | routed netlist | met |
| ctrl_hold_fast | at least 0 ns | 0.107 ns | tt | 1 value | routed netlist | met |
| ctrl_route | at most 0 | 0 | tt | 1 value | routed netlist | met |

The project's own rows:

| Row | Limit | Worst figure | Where | All values | View | Status |
|---|---|---|---|---|---|---|
| loop_unfinished | at most 0 | 0 | tt, vin_fs 0.4 | 0 to 0 (3 values) | extracted integ1 | met |
| loop_quantizer | at most 0 | 0 | tt, vin_fs 0.4 | 0 to 0 (3 values) | extracted integ1 | met |
| loop_x1_cm | -100 to 100 mV | -62.84 mV | ff_hot, vin_fs 0.4 | -62.84 to -16.73 (3 values) | extracted integ1 | met |
| loop_x2_cm | -100 to 100 mV | -15.3 mV | ff_hot, vin_fs 0.4 | -15.3 to -0.6063 (3 values) | extracted integ1 | met |
| loop_replay_x1 | at most 1 mV | 12.78 mV | ff_hot, vin_fs 0.4 | 3.302 to 12.78 (3 values, 3 outside) | extracted integ1 | missed |
| loop_replay_x2 | at most 1 mV | 2.964 mV | ff_hot, vin_fs 0.4 | 0.8235 to 2.964 (3 values, 2 outside) | extracted integ1 | missed |
| integ1_loss | at most 75 uV | 749.6 uV | ff_hot, 85 C | 200.6 to 749.6 (9 values, 9 outside) | model | missed |
| integ2_settling | at most 1 mV | 0.5592 mV | ff_hot, 85 C | 0.0175 to 0.5592 (9 values) | extracted integ1 | met |
| sar_code_errors | at most 0 | 0 | tt, -40 C | 0 to 0 (9 values) | schematic | met |
| sar_done | at most 25 ns | 16.59 ns | ss_cold, -40 C | 7.173 to 16.59 (9 values) | schematic | met |
| integ1_gap_pm | at least 45 deg | 43.42 deg | ss_cold, 85 C | 43.42 to 105.2 (9 values, 1 outside) | extracted | missed |
| integ2_gap_pm | at least 45 deg | 64.95 deg | ss_cold, 85 C | 64.95 to 94.33 (9 values) | schematic | met |
| clkgen_gap_31 | at least 1 ns | 1.335 ns | ff_hot, -40 C | 1.335 to 3.341 (9 values) | extracted integ1 | met |
| clkgen_gap_12 | at least 1 ns | 1.435 ns | ff_hot, -40 C | 1.435 to 3.514 (9 values) | extracted integ1 | met |
| clkgen_gap_23 | at least 1 ns | 1.305 ns | ff_hot, -40 C | 1.305 to 3.223 (9 values) | extracted integ1 | met |
| clkgen_gap_reset | at least 1 ns | 1.398 ns | ff_hot, -40 C | 1.398 to 3.431 (9 values) | extracted integ1 | met |
| clkgen_lead | at least 0.5 ns | 0.7214 ns | ff_hot, -40 C | 0.7214 to 1.894 (9 values) | extracted integ1 | met |
| model_sndr_ends | at least 78 dB | 66.08 dB | ff_hot, 85 C | 66.08 to 81.69 (6 values, 3 outside) | model | missed |
| model_sndr_nominal | at least 78 dB | 82.73 dB | tt | 1 value | model | met |

Rows that are not met, with the reason that the pending list gives:

- integ1_step: missed on the extracted first integrator at ff_hot: 5.07 and 7.73 mV at -40 and 27 C and 11.98 mV at 85 C, and 1.54 mV at tt, 85 C, against 1.0 mV (0.25 to 0.70 mV at ss_cold and at tt, -40 and 27 C); the cause and the attempts are those of integ1:spec:integ1_step; two regulated local supplies for the second and output stages were tried on the drawn wiring and not kept (best 9.52 mV at ff, 1.98 V, 85 C, with 4.32 mV at tt, 1.62 V, 85 C), and a phase-3 floor at a fixed ratio of the weak pair met the ff step at 0.95 mV but left 28.1 deg at ss, 1.62 V, 85 C (design notes, Ring amplifier bias); the grid table is in the README
- model_sndr: missed at ff_hot: 65.7 dB (65.7 to 66.1 over its three samples) and at ss_cold in every sample (75.7 to 77.2 dB), against 78 dB; met at tt (80.7 to 81.7); at ff_hot the first integrator's per-cycle loss follows the sign of the step (hoopring:spec:integ1_loss) and enters x1 unshaped; its cause is the ring amplifier's settling at ff_hot (hoopring:spec:integ1_step), whose attempts, two regulated local supplies among them, are in the design notes; at ss_cold the samples read 76.4 to 79.2 dB before integ2's top plates sampled onto a shared node, which took the loss there from 430 and 529 to 476 and 544 uV at 27 and 85 C, not analysed yet
- model_dwa: missed at ff_hot: -0.53 dB (-0.53 to 0.78 over its samples), against 6 dB; met at ss_cold (6.01 to 7.54 dB) and tt (10.4 to 10.8 dB); at ff_hot the harmonics of the first integrator's sign-following loss lie above those of the unit weights, so DWA moves the largest little; at tt it takes the 7th harmonic of the drawn array's +-0.44 % column pattern down
- model_sndr_86: a stretch row gates nothing; signoff notes: 65.677 dB (at least 86) at ff_hot sample 1; 9 values from 65.677 to 81.718, 9 outside
- model_sfdr_90: a stretch row gates nothing; signoff notes: 70.843 dB (at least 90) at ff_hot sample 1; 9 values from 70.843 to 89.847, 9 outside
- loop_replay_x1: missed: 12.8 mV at ff_hot, 7.8 mV at tt and 3.3 mV at ss_cold against 1.0 mV (12.2, 7.3 and 3.6 mV before integ2's shared top-plate node) (with g1 2 % high the same replay reads 15.3, 10.5 and 4.7 mV); the model's x1 steps are 3 % (tt) and 4.3 % (ff_hot) larger than the transistors' at the instant that the next stages sample x1, because the model takes that sampling kick into the second integrator's gain but not into the quantizer's input, and the transistors integrate a further 1.06 mV (tt) and 3.7 mV (ff_hot) a cycle at +0.4 FS; at tt the bench reads 7.4 mV at -0.4 FS and 3.4 mV at 0 FS, so that term follows |u| and v, which the block run's steps (v at +-1/15 FS) never reach; neither is in the model yet (design notes)
- loop_replay_x2: missed at ff_hot: 2.96 mV and at ss_cold 2.66 mV against 1.0 mV (0.82 mV at tt; 2.69, 4.27 and 0.80 mV before integ2's shared top-plate node); x2 takes x1 as sampled, and the model's x1 differs from the transistors' as hoopring:spec:loop_replay_x1 says
- integ1_loss: missed: 750 uV at ff_hot, 85 C against 75 uV (414 to 750 uV at ff_hot, 204 to 544 uV at ss_cold, 201 to 257 uV at tt), read in the model bench's block run with each entry taken with both unit sets, so that no unit weight enters; at tt and ss_cold about 150 uV of it was a constant in the last landing's run (o1, -142 to -268 uV) that the step decks' code 7 and 8 readings had split into the sign-following part, and at ff_hot the sign-following part is about +-660 uV, the ring amplifier's settling of hoopring:spec:integ1_step; a vcm shield beside the Ci1 straps removed the unit bottom plates' coupling of about 0.6 fF a unit into them, but the model bench then read 347 to 351 uV at tt and more at every corner, because that coupling had cancelled part of a larger negative constant that is not located yet, so the shield was taken back (design notes)
- integ1_gap_pm: missed on the extracted first integrator at ss_cold, 85 C: 43.4 deg against 45 (common mode in the non-overlap gap; 49.5 deg in phase 1 and 53.0 deg in phase 3 there); the wiring on the second stage's outputs adds a pole, and a larger output load, degeneration, Miller capacitance or less coupling gain each meet it only by missing integ1_step; the attempts are recorded in the design notes; the first regulated local supply read 46.2 deg here but missed the ff step (9.52 mV) and took tt, 1.62 V, 85 C to 4.32 mV, so it was not kept (design notes, Ring amplifier bias)
- model_sndr_ends: missed at ss_cold, 85 C (73.0 dB) and ff_hot (72.5 dB at -40 C, 66.1 dB at 85 C), against 78 dB; met at ss_cold, -40 C (78.5 dB) and at tt (80.0 and 81.7 dB); the cause is that of hoopring:spec:model_sndr

What the rows measure:

- loop_typ: transistors, whole loop with the controller, +0.4 FS DC input through the source resistance, 96 cycles: |mean of the last 64 codes - input|
- loop_corners: the same run at every corner
- power: transistors, 10 MS/s: mean power drawn from VDDA and the three reference pins over the last 64 cycles of the loop run
- agreement: |mean of the last 64 of 96 codes, transistors - the same from the model run from the same reset state| at each DC input; the loop bench runs both, so the +0.4 FS transistor loop at tt is simulated once
- integ1_step: first integrator, 200 mV differential input step: |differential output at the end of the amplification phase - ideal charge-transfer value|
- integ1_pm: ring amplifier in the first integrator's feedback, loop broken at its settled operating point; the lower of the amplification-phase and hold-phase loops
- integ1_offset: first integrator's input-referred offset after the auto-zero phase, without trim: mean +- 3 sigma of the fixed-seed mismatch run
- ktc_margin: in-band kT/C noise of the first integrator at 85 C, capacitances simulated at the corner, below the noise that 78 dB SNDR at -6 dBFS allows
- integ2_pm: ring amplifier in the second integrator's feedback, loop broken at its settled operating point; the lower of the amplification-phase and hold-phase loops
- startup: both self-biased ring amplifiers from a 0 to VDDA supply ramp of 10 us: time from the ramp's start until each amplifier's supply current and auto-zeroed output hold within 10% and 10 mV of their final values
- model_sndr: model with this corner's block parameters, -6 dBFS sine, DWA on, unit mismatch of the sample and the kT/C plus .noise estimate: SNDR over 78 kHz
- model_dwa: the same model and mismatch, noise estimate off: largest in-band harmonic with DWA off less the largest with DWA on
- model_sfdr_90: in-band SFDR of the model with DWA on
- ctrl_bench: self-checking bench of the controller against its reference model of the phase schedule and DWA
- ctrl_reset: Icarus reset test: output bits that are X or Z after reset
- ctrl_setup_slow: stock OpenROAD flow on sky130_fd_sc_hd, routed: worst setup slack at the slow corner with 5% derate
- ctrl_route: violations left by the detailed router
- loop_unfinished: SAR conversions of the loop run that were not finished when the controller captured them
- loop_quantizer: loop run: codes that differ from the ideal code of u + 2 x1 + x2 at the sampling instant, where that sum lies more than a quarter step from every threshold
- loop_x1_cm: loop run: common mode of x1 less VCM, read 1 ns after each fall of the phase-1 request and averaged over samples 33 to 96
- loop_x2_cm: loop run: common mode of x2 less VCM, read 1 ns after each fall of the phase-1 request and averaged over samples 33 to 96
- loop_replay_x1: loop run replayed through the model: largest |x1 from the model's equations - x1 of the transistors| at the sampling instants (1 ns after the fall of the phase-1 request) of cycles 33 to 96, with the transistors' codes, the model's DWA and unit weights and the same input. Each cycle starts from the transistors' own sampled x1, because a replay from reset integrates every per-cycle difference with no loop to remove it (about 100 mV of x1 and 4 V of x2 after 96 cycles at tt)
- loop_replay_x2: the same replay for x2: each cycle starts from the transistors' own sampled x1 and x2
- integ1_loss: first integrator in the model's block run, loaded by integ2 and the x1 part of the SAR array: the part of the per-cycle loss x1(n+1) - x1(n) - (u - v), read from the settled state before phase 3, that does not scale with the step or that follows its sign, taken to a zero step through the 25 and 100 mV steps of each sign; the worse sign. Each step is read once with units 0 to 6 and once with units 7 to 14 selected, each after an equal step with the same units, and the mean is taken, so that no unit weight enters; the loss that follows the level of x1 is taken back to the schedule's level
- integ2_settling: second integrator loaded by the x2 part of the SAR array, fed by a first integrator: |x2 at the end of phase 3 - x2 at the end of phase 2 - x1 as sampled|, x1 = +-100 mV, the worse sign
- sar_code_errors: SAR alone: wrong codes with y a quarter step either side of each of the 15 thresholds
- sar_done: SAR alone: slowest conversion, from the rise of phase 2 to the last decision; the controller's timing constraints give the SAR 25 ns of phase 2's 39
- integ1_gap_pm: the first integrator's loop, as integ1_pm, in the non-overlap gap where the ring amplifier drives its output with no sampling load
- integ2_gap_pm: the second integrator's loop, as integ2_pm, in the non-overlap gap where the ring amplifier drives its output with no sampling load
- clkgen_gap_31: phase generator in the core: phase 3 off to phase 1 or 1e starting on
- clkgen_gap_12: phase generator in the core: phase 1 and 1e off to phase 2 starting on
- clkgen_gap_23: phase generator in the core: phase 2 off to phase 3 starting on
- clkgen_gap_reset: phase generator in the core: the reset's phase 2 off to the first phase 1 or 1e starting on
- clkgen_lead: phase generator in the core: phase 1e off to phase 1 starting off (bottom-plate sampling)
- model_sndr_ends: the model with block figures taken at each end of the temperature range, without mismatch: SNDR over 78 kHz
- model_sndr_nominal: the model at the typical corner without mismatch: SNDR over 78 kHz

| Check | Item | Result | Status |
|---|---|---|---|
| lock | files | 0 of 2 locked files are missing or changed | pass |
| lock | limits | 0 locked limits files of this name are not included | pass |
| faults | dwa_wrap_off_by_one | caught by spec:ctrl_bench | pass |
| faults | autozero_cap_small | caught by spec:ktc_margin | pass |
| faults | integ2_sampling_cap_small | caught by spec:model_sndr_nominal | pass |

### Configuration integ1

From the CI run of commit 1a62991: `signoff run signoff/integ1.toml`, verdict OPEN, report written 2026-12-21 13:33 UTC.

Rows of the specification:

| Row | Limit | Worst figure | Where | All values | View | Status |
|---|---|---|---|---|---|---|
| integ1_step | at most 1 mV | 11.96 mV | ff_hot | 0.2414 to 11.96 (3 values, 1 outside) | extracted | missed |

Rows that are not met, with the reason that the pending list gives:

- integ1_step: missed on the extracted first integrator at ff_hot: 11.96 mV against 1.0 mV (0.69 mV at tt, 0.24 mV at ss_cold); at ff_hot the output pfet is driven only part way during the tail, because the first stage's gain and the second stage's swing fall with a fast process at 1.98 V, and every change that raises them costs the margin at ss_cold, 85 C (integ1_gap_pm); the attempts are recorded in the design notes; two regulated local supplies for the second and output stages were tried on the drawn wiring and not kept (best 9.52 mV at ff, 1.98 V, 85 C, with 4.32 mV at tt, 1.62 V, 85 C), and a phase-3 floor at a fixed ratio of the weak pair met the ff step at 0.95 mV but left 28.1 deg at ss, 1.62 V, 85 C (design notes, Ring amplifier bias); the grid table is in the README

What the rows measure:

- integ1_step: extracted first integrator with its ring amplifier, switches and unit DAC, loaded by its next stages, 200 mV differential input step: |differential output at the end of the amplification phase - ideal charge-transfer value|

| Figure | Value |
|---|---|
| integ1.area_um2 | 72689 |
| integ1.wiring_fF | 5398 |

| Check | Item | Result | Status |
|---|---|---|---|
| lock | files | 0 of 2 locked files are missing or changed | pass |
| lock | limits | 0 locked limits files of this name are not included | pass |
| drc | integ1 | no violation | pass |
| lvs | integ1 | 434 devices and 34 ports match | pass |
| pex | integ1 | 5398 fF and 0 resistors of wiring in build/signoff/integ1/netlists/integ1.spice | pass |
| faults | unit_plate_on_neighbour | caught by lvs:integ1 | pass |

<!-- rows: end of the generated part -->

## Plots

Every plot except the layout is simulated and drawn by `make plots` (doc/plots.py), which runs
`signoff sim signoff/hoopring.toml` for its benches and writes the runs under build/plots. The
bench, corner and view are written on each plot. These runs are separate from the sign-off run
above. Where a plot prints a figure of a row, its run gave the same value as the sign-off run at
that corner and temperature.

### Step response of the first integrator

![Step response of the first integrator](integ1_step.png)

The first integrator, extracted, settles 200 mV steps of both signs in phase 3 at tt (27 C),
ss_cold (-40 C) and ff_hot (85 C). The upper plot shows x1 through the locked cycles and the
lower one the distance from the ideal charge-transfer value through the phase 3 of the worst
step, against the 1 mV limit at the end of phase 3. The deck is the integ1_step deck as
benches/step_stimulus.py writes it, with a `wrdata` of x1 added, on the header and netlist that
`signoff sim` wrote for integ1_loop at the same corner and temperature (the extracted first
integrator, the second integrator's schematic, and the SAR's x1 load in kit devices). The deck
runs in the ngspice settings that signoff wrote beside them, because the step error reads
differently without them.

### Loop gain of the first integrator's ring amplifier

![Loop gain of the ring amplifier in the first integrator](integ1_loop.png)

The loop of the ring amplifier in the first integrator, broken at its settled operating point,
at ss_cold and 85 C, which is the worst case of integ1_pm. The six curves are the differential
and common-mode loops in phase 3, in phase 1 and in the non-overlap gap. The row integ1_pm takes
the lower margin of phases 3 and 1, and integ1_gap_pm the margin in the gap. The curves are the
loop.dat files of `signoff sim signoff/hoopring.toml integ1_loop --corner ss_cold --at temp=85`
(benches/integ_loop.py) on the extracted first integrator.

### Start-up

![Start-up from a supply ramp](startup.png)

Both ring amplifiers from a 10 us supply ramp at ss_cold and -40 C, the worst case of the
startup row. The upper plot shows each amplifier's supply current beside a copy that was
powered up settled, and the lower one the auto-zeroed outputs. The dash-dot lines are the
settle times that benches/startup_post.py reads. The run is `signoff sim
signoff/hoopring.toml startup --corner ss_cold --at temp=-40`, with the first integrator
extracted.

### Output spectrum of the model

![Output spectrum of the model with DWA on and off](model_spectrum.png)

The model's output for a -6 dBFS sine on bin 33 (5.0 kHz) of 65,536 samples, with DWA on and
off and the noise estimate off, as in the model_dwa row. Its block parameters are those of the
first mismatch sample at tt from `signoff sim signoff/hoopring.toml model --corner tt --samples 2`,
with the first integrator extracted. Without noise this sample reads 78.7 dB with DWA on and
74.2 dB with DWA off. With the noise estimate in, the model_sndr row reads 77.4 dB for the same
sample in the sign-off run. The largest in-band harmonics come from the first integrator's loss
of one cycle that follows the sign of its step, which DWA does not remove.

## Layout of the first integrator

![Layout of the first integrator](integ1_layout.png)

The first integrator is drawn by layout/integ1.tcl on the kit's device generators, and the plot
is made by `make png` from the GDS that it writes. From left to right are the input, reference,
phase and supply buses, the 15 DAC unit slices, the unit array, and the two halves of the ring
amplifier, mirrored about the array's axis. The array holds 60 units of 140 fF in five core
rows of 13 columns, inside a ring of dummy units whose plates are tied to VCM. Each core column
holds one group (Cs1 or Ci1, p or n side), and all four groups share the centroid of the core.
Its DRC, LVS, extraction and area are in the table of the integ1 configuration above.
