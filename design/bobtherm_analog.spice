* bobtherm_analog: the analog part of the bobtherm macro.
* Ports: vdd vss en_a fslow. en_a (from the controller, VDD logic) turns the bias, the start-up,
* ts_vmid and the level shifters on; fslow is RO2's frequency at VDD level, low when off.
* It is bobtherm_open with the regulation loop closed: the amplifier's output (pgo) tied to PG,
* and the bias output (ibo) tied to the amplifier's bias input (iba). The loop bench
* (benches/loop.sp) instantiates bobtherm_open itself and breaks both ties with its probes, so the
* wiring of the blocks is written once, here.
.subckt bobtherm_analog vdd vss en_a fslow
XO vdd vss en_a fslow pg pg ib ib bobtherm_open
.ends bobtherm_analog

* bobtherm_open: the wiring of the blocks, with the loop's two ties left to the level above.
* Blocks: ts_bias (start-up current ibs, constant-gm currents ibo, ibv, and ibk, sunk, for
* ts_start's kick detector), ts_start (power-down, kick, hold), ts_amp (holds vres = vfast
* through its output pgo), ts_core (MA/MB on PG, RO1, RO2, R1, decoupling), ts_vmid (supply of
* the isolation inverters), ts_lshift on f2 (fslow), and on f1 a kit capacitor for RO1's share of
* the tap's load.
.subckt bobtherm_open vdd vss en_a fslow pgo pg ibo iba
XBIAS vdd vss en_a ibo ibs ibv ibk ts_bias
XSTART vdd vss en_a pg vfast vres vslow ibs ibk hold ts_start
XAMP vdd vss vres vfast pgo iba hold ts_amp
XCORE vdd vss pg vfast vres vslow f1 f2 ts_core
XVMID vdd vss en_a vfast vres ibv vmid ts_vmid
XLS2 vdd vss en_a vmid f2 fslow ts_lshift
* f1's load: about the input capacitance of the f2 tap (its 60 fF coupling capacitor in series with
* the isolation inverter's input, a few fF), as a 2 x 2 um cap_cmim (about 6 fF). An equal
* ts_lshift on f1 stood here first; at ss, -20 C it could not follow f1 (167 MHz, one edge in
* seven) and its switching pulled RO2: f_slow's 8-period average moved 0.25 % peak to peak and
* never settled (docs/design-notes.md).
XCF1 f1 vss cap_cmim w=2u l=2u m=1
.ends bobtherm_open
