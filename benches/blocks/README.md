# The blocks' own benches

`make blocks` runs these decks with plain ngspice (one thread) at tt, ss and ff, outside CI, on the
leaf cells' netlists in build/xschem; each corner's run folder, build/blocks/CORNER, holds the
corner.spice that the Makefile writes (the kit's corner libraries, supply, temperature, ib, the
netlists) and one log a deck.

| first-cut bench | now | why |
|---|---|---|
| ts_bias_tb.sp | `make blocks` | the supply-ramp start, the supply sweep of ib and the power-down current; its start from an en edge is the configuration's bench bias_start (rows bias_started, bias_start_time at every corner and both temperature ends; bias_started_mismatch, bias_start_time_mismatch, bias_current_mismatch, bias_supply_current over 30 samples at tt) |
| ts_amp_tb.sp | `make blocks` | open-loop gain and phase into ts_core's PG (through its ports) and the idle currents; the first cut's hold-release transient closed the loop through ideal stand-ins of ts_core and ts_start and is gone (the hold release runs on the real circuit in settle and wake, stability in loop); offset and current over 30 samples are the configuration's bench amp_offset |
| ts_vmid_tb.sp | `make blocks` | Vmid against vfast at DC, its supply rejection, power-down, and that 45 mV of ripple on vres alone does not reach Vmid (both replica gates are on vfast); ts_vmid with its real load (the tap on f2) is in ring_tap |
| ts_lshift_tb.sp | deleted | it carried its own copy of the ring inverters, which stops matching ring5 and reaches a ring other than through ts_core; the configuration's bench ring_tap runs the tap on f2 (and f1's capacitor load) on ts_core's rings through its ports, with ts_vmid |

The failures met while building these benches are in docs/design-notes.md (block benches and mismatch rows).
