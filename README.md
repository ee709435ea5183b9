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

From the schematic (no block is drawn yet), ngspice 45, `signoff sim signoff/bobtherm.toml BENCH
--corner C`; each figure names its bench and corner. The full table at every corner is the CI
run's (`signoff run`, build/signoff/bobtherm/spec/table.md).

| figure | value | limit | run |
|---|---|---|---|
| whole-circuit conversion, count - f2's edges over the window (NREF = 100) | 1 count (count 100, 99 edges) | <= 1 | conv, tt |
| f_slow converting | 49.63 MHz | 45..65 MHz (band) | conv, tt |
| PG while converting | 0.634 V | | conv, tt |
| vres - vfast while converting | -0.39 mV | | conv, tt |
| converting current, analog | 46.4 uA | <= 120 uA | conv, tt |
| power-down current, analog | 108.7 nA | <= 200 nA | pd, ff (1.32 V, 85 C) |
| settle from enable, starts 0 / 1 / 2 at -20 C | 0.54 / 0.54 / 0.78 us (start 0 at -20 C: op failed in the first run) | <= 5 us | settle, tt |
| settle from enable, starts 0 / 1 / 2 at 85 C | 0.42 / 0.43 / 0.74 us | <= 5 us | settle, tt |

## Set-up and use

Two commands do all set-up on a fresh machine of this project's kind (the tools ngspice, xschem,
Icarus and signoff, and the IHP kit under PDK_ROOT, come with the machine):

    make conv27        # builds the netlists and the controller, runs one whole-circuit conversion
                       # at tt, 27 C, and prints count and fslow_mhz (about 16 minutes)
    make test          # Python tests, the controller's Icarus bench, then signoff run, whole

`make test` first installs the Python test packages (requirements-test.txt, from PyPI); CI
(`.ci/run`) checks the machine's tools, prints the pending list and calls `make test`.

`signoff` is the project's sign-off, a tool this project needs (`signoff help`). Its last line is
the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list, signoff/pending, which CI prints.
