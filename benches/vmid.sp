* vmid: ts_vmid alone at a DC point, its output against its target and its supply current
* ts_vmid is fed as in the converting state at tt: vfast = vres = 0.65 V from one bench source through
* 10 ohm each (the amplifier holds them equal), ibv a bench current of 1 uA into its port (what
* ts_bias gives at tt, 27 C: bias_start), en high. Its load is the one tap of the macro: a ts_lshift
* on vmid with its input low, driving a kit buffer. ts_vmid has its own supply, so its current is
* read alone (ibv, which ts_bias supplies, is not in it). The target is vmid = vfast: the follower
* MPF adds back the replica's Vgsn (design/xschem/ts_vmid.sch).
* Prints: vmid_dv_mv (vmid - vfast), i_vmid_ua (ts_vmid's own supply current; budget 10 uA in the
* architecture's block table).
* Run time at tt: about 1 s, one thread, signoff sim, 2026-12-24.
.include ../build/xschem/ts_lshift.spice
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Ven en 0 {vdd}
Vf vf_s 0 0.65
Rf vf_s vfast 10
Rr vf_s vres 10
Ibv 0 ibv 1u
xvm vdd 0 en vfast vres ibv vmid ts_vmid
Vin in 0 0
xls vdl 0 en vmid in out ts_lshift
xb ob out vdl 0 sg13g2_buf_1
.control
set num_threads=1
op
let vmid_dv_mv = 1000*(v(vmid) - v(vfast))
let i_vmid_ua = -1e6*i(Vdd)
echo "vmid_dv_mv = $&vmid_dv_mv"
echo "i_vmid_ua = $&i_vmid_ua"
.endc
.end
