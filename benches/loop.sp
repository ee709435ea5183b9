* loop: the regulation loop's gain by Middlebrook injection at PG, in transient.
* The blocks are design/bobtherm_analog.spice's bobtherm_open, with the amplifier's output (pgo)
* reaching PG through two 0 V probes (Vma, Vmb) and a chain of eleven tone sources between them.
* Run 1 injects a voltage of eleven tones (0.5 to 24 MHz, whole multiples of 0.5 MHz, fixed
* phases) in series: Tv = -V(pg_a)/V(pg). Run 2 injects the same tones as a current into node x:
* Ti = -I(Vma)/I(Vmb). benches/post/loop.py demodulates each tone over the whole-period window
* 1.5 to 3.5 us, combines T = (Tv Ti - 1)/(Tv + Ti + 2), checks the loop's state first, and prints
* pm_deg and ugf_mhz (failing when no crossover is found) and amp_ib_ua, the amplifier's bias
* current (its tail mirrors it 1:1).
* Run time at tt: about 11 min (650 s), one thread, with 8 to 14 runs sharing 8 cores (signoff run, 2026-12-23).
.include ../design/ts_core.spice
.include ../design/bobtherm_analog.spice
.param av=0.5m ai=0
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 0.5
Vddl vddl_s 0 {vdd}
Rddl vddl_s vddl 0.5
Ven en_s 0 pwl(0 0 10n 0 10.2n {vdd})
Ren en_s en_p 1k
XBENA en_a en_p vddl 0 sg13g2_buf_1

* The blocks as design/bobtherm_analog.spice wires them (bobtherm_open), with its two ties broken
* here: the amplifier's output pgo reaches PG through the probes and the tone sources, and the
* bias output ibo reaches the amplifier's bias input through Vib, which reads its current.
XO vdda 0 en_a fslow pgo pg ibo iba bobtherm_open
Vib ibo iba 0
XBFS fslow_b fslow vddl 0 sg13g2_buf_1
Cfsb fslow_b 0 2f

Vma pgo pg_a 0
Vt1 pg_a vi1 sin(0 {av} 500000 0 0 116.6)
Vt2 vi1 vi2 sin(0 {av} 1e+06 0 0 54.3)
Vt3 vi2 vi3 sin(0 {av} 1.5e+06 0 0 234.3)
Vt4 vi3 vi4 sin(0 {av} 2e+06 0 0 26.1)
Vt5 vi4 vi5 sin(0 {av} 3e+06 0 0 192.9)
Vt6 vi5 vi6 sin(0 {av} 4e+06 0 0 131.6)
Vt7 vi6 vi7 sin(0 {av} 6e+06 0 0 20.9)
Vt8 vi7 vi8 sin(0 {av} 8e+06 0 0 182.7)
Vt9 vi8 vi9 sin(0 {av} 1.2e+07 0 0 13.5)
Vt10 vi9 vi10 sin(0 {av} 1.6e+07 0 0 156.1)
Vt11 vi10 x sin(0 {av} 2.4e+07 0 0 25.1)
It1 0 x sin(0 {ai} 500000 0 0 32.7)
It2 0 x sin(0 {ai} 1e+06 0 0 152.8)
It3 0 x sin(0 {ai} 1.5e+06 0 0 297.7)
It4 0 x sin(0 {ai} 2e+06 0 0 44.6)
It5 0 x sin(0 {ai} 3e+06 0 0 80.4)
It6 0 x sin(0 {ai} 4e+06 0 0 225.9)
It7 0 x sin(0 {ai} 6e+06 0 0 341.2)
It8 0 x sin(0 {ai} 8e+06 0 0 207.8)
It9 0 x sin(0 {ai} 1.2e+07 0 0 142.8)
It10 0 x sin(0 {ai} 1.6e+07 0 0 351.5)
It11 0 x sin(0 {ai} 2.4e+07 0 0 16.8)
Vmb x pg 0

.control
set wr_singlescale
set wr_vecnames
save v(pg_a) v(pg) i(vma) i(vmb) i(vib) v(xo.vres) v(xo.vfast) v(xo.f2)
tran 0.1n 3.5u
wrdata loop_v.txt v(pg_a) v(pg) i(vma) i(vmb) i(vib) v(xo.vres) v(xo.vfast) v(xo.f2)
alterparam av=0
alterparam ai=20n
reset
tran 0.1n 3.5u
wrdata loop_i.txt v(pg_a) v(pg) i(vma) i(vmb) i(vib) v(xo.vres) v(xo.vfast) v(xo.f2)
.endc
.end
