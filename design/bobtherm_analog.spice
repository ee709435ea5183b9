* bobtherm_analog: the analog part of the bobtherm macro, wiring of its blocks.
* Ports: vdd vss en_a fslow. en_a (from the controller, VDD logic) turns the bias, the start-up,
* ts_vmid and the level shifters on; fslow is RO2's frequency at VDD level, low when off.
* Blocks: ts_bias (start-up current ibs, constant-gm currents ib, ibv), ts_start (power-down,
* kick, escape, hold), ts_amp (holds vres = vfast through PG), ts_core (MA/MB, RO1, RO2, R1,
* decoupling), ts_vmid (supply of the isolation inverters), two ts_lshift: one on f2 gives fslow,
* an equal one on f1 gives RO1 the same load.
.subckt bobtherm_analog vdd vss en_a fslow
XBIAS vdd vss en_a ib ibs ibv ts_bias
XSTART vdd vss en_a pg vfast vres vslow ibs hold ts_start
XAMP vdd vss vres vfast pg ib hold ts_amp
XCORE vdd vss pg vfast vres vslow f1 f2 ts_core
XVMID vdd vss en_a vfast vres ibv vmid ts_vmid
XLS2 vdd vss en_a vmid f2 fslow ts_lshift
XLS1 vdd vss en_a vmid f1 f1ls ts_lshift
* f1ls drives nothing: an estimated load of one standard-cell input and its wire (as fslow sees).
CW1LS f1ls vss 3f
.ends bobtherm_analog
