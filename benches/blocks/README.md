# The blocks' own benches

`make blocks` runs these decks with plain ngspice (one thread) at tt, ss and ff, outside CI, on the
leaf cells' netlists in build/xschem; each corner's run folder, build/blocks/CORNER, holds the
corner.spice that the Makefile writes (the kit's corner libraries, supply, temperature, ib, the
netlists) and one log a deck.

| first-cut bench | now | why |
|---|---|---|
| ts_bias_tb.sp | `make blocks` | the supply-ramp start, the supply sweep of ib and the power-down current; its start from an en edge is the configuration's bench bias_start (rows bias_started, bias_start_time at every corner and both temperature ends; bias_started_mismatch, bias_start_time_mismatch, bias_current_mismatch, bias_supply_current over 30 samples at tt) |
| ts_amp_tb.sp | `make blocks` | open-loop gain and phase into ts_core's PG (through its ports) and the idle currents; the first cut's hold-release transient closed the loop through ideal stand-ins of ts_core and ts_start and is gone (the hold release runs on the real circuit in settle and wake, stability in loop); offset and current over 30 samples are the configuration's bench amp_offset |
| ts_vmid_tb.sp | `make blocks` | Vmid against vfast at DC, its supply rejection, power-down; ts_vmid with its real loads (both taps on the rings) is in ring_tap |
| ts_lshift_tb.sp | deleted | it carried its own copy of the ring inverters, which stops matching ring5 and reaches a ring other than through ts_core; the configuration's bench ring_tap runs both taps on ts_core's rings through its ports, with ts_vmid |

## Failures met while building the block rows and benches (cause, fix)

1. pair_ratio: "RHS invalid" on the second operating point. Cause: a second `op` opens a new plot,
   so vectors taken from the first one are no longer in scope. Fix: read both through their plot
   names (op1.i(vf), op2.i(vf)).
2. pair_ratio: the pair's currents came out negative. Cause: ngspice's i(V) is the current into
   the source's + terminal, so current that MA pushes into a held node raises it. Fix: on minus off.
3. ring_tap's duty measure accepted a glitch in the low half as a short extra period (its test
   did not raise). Fix: every period within 25 % of the median one, and one falling edge in each.
4. ring_tap at the crossings: at ss (cold, or at 27 C) the rings on the fixed tt supplies (0.68 and
   0.45 V) ran too slowly for 100 ns, and at ff hot too fast (RO2 drew 17.8 uA, the taps 24.9 uA),
   so the figures judged a bias that the loop never sets. Cause: a ring's supply is the loop's
   answer to its current, not a constant. Fix: the crossings feed the rings currents, as MA and MB
   do (ring_tap's rfeed and ifeed), for 300 ns; the mismatch rows keep the fixed supply, as asked.
5. At slow_cold, f1's tap (ts_lshift on RO1, 167 MHz) passes only about one edge in seven; the
   duty measure then stopped the whole run. Cause of the stop: duty1 was required. Fix: ring_tap
   counts f1's tap edges (f1ls_mhz) and gives duty1_pct only when the tap is clean; the crossings
   judge the lost edges. The tap itself is not mended here (listed in the crossings table).
6. ts_vmid_tb's power-down part stopped with "&vsup: no such variable" (in the first cut too:
   `alter Vdd dc=$&vsup` reads a vector, and vsup was a .param only). Fix: `.csparam vsup={vsup}`.
7. ts_amp_tb ran minutes instead of seconds once its AC load was ts_core through its ports: the
   core's rings ran through the 5 us idle transient. Fix: the load's ring supplies are altered to
   0 V before that transient.
