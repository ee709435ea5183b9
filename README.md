# bobtherm

bobtherm is a ring-oscillator temperature sensor hard macro in IHP SG13G2 for the always-on domain
of a wearable SoC. It is a bandgap-like loop in which ring oscillators take the place of the BJTs
(the technique of "Ultra Miniature 1850 um^2 Ring Oscillator Based Temperature Sensor",
Vinshtok-Melnik and Shor, IEEE Access 2020, Sec. II): a PMOS pair MA/MB on PG feeds RO1 (one
five-stage ring) and RO2 (eight rings with their nodes tied, behind an rppd resistor R1), and a
two-stage Miller amplifier holds the top of R1 at RO1's supply, so the current is PTAT-like and
f_slow, RO2's frequency, rises with temperature. A controller counts f_slow against a 50 MHz
reference after a fixed settle time and raises done. One supply, 1.08 to 1.32 V, -20 to 85 C.

This is a first cut: every analog block is schematic transistors of the kit and the whole circuit
converts at the typical corner; corners, layout, the model, the trim arithmetic and the logic's
flow are still to come (signoff/pending lists every one).

## Block diagram

```
 VDD ──┬────────────┬──────────────┬──────────────────────────────────────────────┐
en_a ─►│ ts_bias    │ ib  ┌──────┐ │ PG   ┌─────────── ts_core ─────────────────┐ │
       │ stacked-   ├────►│ts_amp├─┼─────►│ MA ─► vfast ─► RO1 (1 x ring5)      │ │
       │ diode start│     │ hold │◄┼──────┤ MB ─► vres ─R1─► vslow ─► RO2 (8 x) │ │
       │ + const-gm │     └──▲───┘ │      │ C_fast, C_slow to VSS; C_pg to VDD  │ │
       └──┬─────────┘        │hold │      └──────┬───────────────┬──────────────┘ │
          │ ibs        ┌─────┴───┐ │             │ f2            │ f1             │
          └───────────►│ts_start │◄┴ PG, vfast, vres, vslow      │                │
                       │pd, kick,│   ┌───────┐ vmid ┌────────────▼─────────┐      │
                       │escape   │   │ts_vmid├─────►│ ts_lshift x 2 (AC-   │─ fslow
                       └─────────┘   └───────┘      │ coupled slicer → VDD)│      │
 clk_ref (50 MHz) ─► bobtherm_ctrl (SystemVerilog) ◄─────────────────────┘
 en ─► sync ─► FSM: OFF → SETTLE → COUNT → STOP (handshake) → MATH → DONE ─► en_a, count, code, done
```

Files: design/xschem/ (leaf cells: ring5, ts_amp, ts_bias, ts_start, ts_vmid, ts_lshift),
design/ts_core.spice and design/bobtherm_analog.spice (hand-written levels above them),
rtl/bobtherm_ctrl.sv, benches/ (ngspice decks; benches/post/ their measurements in Python;
benches/blocks/ the blocks' own benches), trim/transfer.py (the temperature transfer),
signoff/ (limits, configuration, pending list), tests/, docs/.

## Results

All from the schematic (no block is drawn yet; estimated wire loads in ts_core), ngspice 45,
reltol 1e-3, from the CI run (`.ci/run` on a clean clone, `signoff run signoff/bobtherm.toml`,
2026-12-23); each figure names its bench. Corners: tt 1.2 V 27 C; ss 1.08 V -20 C, R and C high;
ff 1.32 V 85 C, R and C low. The run's own table is build/signoff/bobtherm/spec/table.md.

| figure | tt | ss | ff | limit | bench |
|---|---|---|---|---|---|
| conversion: count - f2's edges in the window (NREF = 100) | 1 (100 / 99) | 1 (72 / 71) | see below | <= 1 | conv |
| f_slow while converting | 49.63 MHz | 35.79 MHz | | band 25..125 | conv |
| PG while converting | 0.634 V | 0.488 V | | | conv |
| vres - vfast while converting | -0.39 mV | -0.21 mV | | | conv |
| converting current, analog | 46.4 uA | 37.1 uA | | <= 120 at tt | conv |
| power-down current, analog | | | 108.7 nA | <= 200 at ff | pd |
| phase margin (voltage and current injection) | 80.7 deg at 4.11 MHz | 84.4 deg at 3.39 MHz | 73.6 deg at 4.86 MHz | >= 50 | loop |
| phase margin read from voltage injection alone | 93.4 deg | 95.3 deg | 89.4 deg | (not a row) | loop |
| settle from enable, starts 0/1/2, -20 and 85 C | 0.43..0.79 us | 0.46..2.51 us | 0.35..0.54 us | <= 5 | settle |
| startup_state (right_state) | 0 | 0 | 0 | >= 1 | settle (pending: the 1 ns test) |
| wake from power-down, -20 / 85 C | 0.70 / 0.66 us | 1.90 / 1.01 us | 0.47 / 0.45 us | <= 5 | wake |
| smallest slope of f_slow, -20..85 C, 1.2 V | 0.152 MHz/C | 0.126 MHz/C | 0.184 MHz/C | >= 0.1 | tcurve |
| error after two-point trim and K2 (fixed at tt) | 0.19 C | 0.62 C | 0.98 C | <= 2 | tcurve |
| supply sensitivity, 1.08..1.32 V | 2.95 C/V | 3.36 C/V | 2.49 C/V | <= 6 | supply |
| local slope at the corner's supply and temperature | 0.163 MHz/C | 0.126 MHz/C | 0.200 MHz/C | >= 0.1 | supply |

At ff the first `signoff run` (in the working tree, the same circuit) gave count_err 0 (143 / 143)
at f_slow 71.80 MHz. Empty cells: the row holds at one corner only, or the bench does not print it
there.

## Use

- en: asynchronous. High converts once; low powers the analog down (PG at VDD, ring supplies at
  VSS, bias off) and clears the controller, en_a and done at once, with or without clk_ref. Hold en
  low while VDD comes up and for at least one clk_ref edge after it is valid.
- done rises at the end of the conversion and stays high until en falls; count holds the number of
  f_slow edges over NREF reference cycles (1000 in the product, 100 in the whole-circuit run) and
  saturates. code is 0 until the trim arithmetic is built (-2048 when f_slow is dead).

## Set-up and use

Two commands do all set-up on a fresh machine of this project's kind (the tools ngspice, xschem,
Icarus and signoff, and the IHP kit under PDK_ROOT, come with the machine):

    make conv27        # builds the netlists and the controller, runs one whole-circuit conversion
                       # at tt, 27 C, and prints count and fslow_mhz (15 to 25 minutes)
    make test          # Python tests, the controller's Icarus bench, then signoff run, whole

`make test` first installs the Python test packages (requirements-test.txt, from PyPI); CI
(`.ci/run`) checks the machine's tools, prints the pending list and calls `make test`.

`signoff` is the project's sign-off, a tool this project needs (`signoff help`). Its last line is
the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list, signoff/pending, which CI prints. CI took 3690 s (about an hour) on 8 cores on
2026-12-23 and ended SIGNOFF OPEN.
