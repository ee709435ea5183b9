* ring_tap: the rings of ts_core at fixed supplies, read through their level-shifter taps.
* ts_core is reached through its ports: PG at VDD through 10 kohm (MA and MB off); vfast and vres
* from two bench sources at the same voltage through 10 ohm each (vres = vfast, as the amplifier
* holds them; R1 then carries (vfast - vslow)/R1 from vres's source into vslow); vslow from a third
* bench source through 10 ohm. RO1 draws from vfast's source alone; RO2 from vslow's and R1.
* The supplies are the converting state's at tt (vfast ~ 0.68 V, vslow ~ 0.45 V:
* design/ts_core.spice). RO1 runs on vfast (node f1), RO2's eight rings on vslow (node f2).
* As in the macro (design/bobtherm_analog.spice), f2 drives a ts_lshift on the Vmid that ts_vmid
* makes from vfast (both replica gates; vres is a port with no device on it), and f1 its 2 x 2 um cap_cmim load; fslow loads one kit buffer input
* (sg13g2_buf_1). ibv is a bench current (ibv0: 1 uA, the ibv that ts_bias gives at tt, 27 C,
* bias_start). en is high. ts_vmid, the tap and the buffer each have their own bench supply.
* With rfeed = 1 Gohm and ifeed > 0 (the crossings), the rings are fed currents instead, as MA and
* MB feed them in the loop, and find their own supplies. 0 V meters read the currents into vfast,
* vres and vslow in either case.
* The rings start from the operating point with f1 and f2 set a little off their trip points by
* .ic (no uic); the taps' coupling is held at its trip by the operating point, so they slice from
* the first periods.
* Figures (benches/post/ring_tap.py, from ring_tap.txt): f1_mhz and f2_mhz (ring nodes), fslow_mhz
* (tap out of f2), duty_pct (high time of fslow over its period), vmid_mv (vmid - vfast), and,
* averaged over whole periods of f2: i_ro1_ua, i_ro2_ua (the rings), i_vmid_ua (ts_vmid, with what
* the tap draws from vmid), i_ls_ua (the tap's VDD).
* Run time at tt: about 13 s, one thread (tran 0.02 ns, 120 ns).
.include ../design/ts_core.spice
.param vfast0=0.68 vslow0=0.45 ibv0=1u rfeed=10 ifeed=0
* each block on its own bench supply, so that its current is read alone
Vdd vdd 0 {vdd}
Vdv vddv 0 {vdd}
Vdl vddls 0 {vdd}
Vddl vddl 0 {vdd}
Ven en 0 {vdd}
Vpg pg_s 0 {vdd}
Rpg pg_s pg 10k
Vf vf_s 0 {vfast0}
Rf vf_s vfa {rfeed}
Vr vr_s 0 {vfast0}
Rr vr_s vra {rfeed}
Vs vs_s 0 {vslow0}
Rs vs_s vsa {rfeed}
* current feed (ifeed > 0 with rfeed = 1 Gohm): each branch fed as MA and MB feed it in the loop
Iff vdd vfa {ifeed}
Ifr vdd vra {ifeed}
* 0 V meters: the currents into ts_core's supply ports
Vmf vfa vfast 0
Vmr vra vres 0
Vms vsa vslow 0
Iibv vdd ibv {ibv0}
Xc vdd 0 pg vfast vres vslow f1 f2 ts_core
XVMID vddv 0 en vfast vres ibv vmid ts_vmid
XLS2 vddls 0 en vmid f2 fslow ts_lshift
XCF1 f1 0 cap_cmim w=2u l=2u m=1
XBFS fslow_b fslow vddl 0 sg13g2_buf_1
Cfsb fslow_b 0 2f
.ic v(f1)=0.2 v(f2)=0.15
.control
set wr_singlescale
set wr_vecnames
save v(f1) v(f2) v(fslow) v(vmid) v(vfast) v(vslow) i(vmf) i(vmr) i(vms) i(vdv) i(vdl)
tran 0.02n 120n
wrdata ring_tap.txt v(f1) v(f2) v(fslow) v(vmid) v(vfast) v(vslow) i(vmf) i(vmr) i(vms) i(vdv) i(vdl)
.endc
.end
