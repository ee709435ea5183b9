* detector: ts_start's kick detector (design review N1) with ts_bias, alone. vfast is swept by a
* bench source through 1 kohm (no gate current flows, so vfast is the source's value) from 0 to
* 0.8 V and back, at both supply ends (1.08, 1.32 V) and both temperature ends (-20, 85 C), the
* corner's own supply and temperature being left aside. A DC sweep continues each point from the
* one before, so the upward sweep holds the kick until it is released and the downward sweep keeps
* it released until it re-arms; both ends of each sweep have one state alone (vfast 0: MS off,
* kick requested; 0.8 V: MS sinks far more than MPA + MPR, released).
* ts_start's other pins loaded as in the macro: ibs and ibk from ts_bias (ibk measured by Vmibk);
* PG by MA and MB's gates (16u/2u each, drains on a bench supply) and by the amplifier's output, held
* off by hold in the kick (10 Mohm to VDD/2 stands in for it once released, a DC path for PG);
* hold by ts_amp's hold input devices; vres and vslow through 100 kohm to the vfast source (they
* see only the power-down switches, off with en high); ib and ibv into their receivers' input
* devices as in bias_start. ts_start has a supply of its own (Vds), so its current is read alone.
* en high through 1 kohm.
* Files: detector_<vdd>_<temp>_up.txt and _down.txt (detector_1.08_-20_up.txt ...). Figures (benches/post/detector.py):
* rel_max_v, rel_min_v (vfast at the release, highest and lowest of the four points), arm_max_v,
* arm_min_v (re-arm), hyst_min_v (least release - re-arm at one point), i_start_ua (ts_start's
* supply current released, vfast 0.8 V: converting), i_kick_ua (vfast 0: the kick's pre-bias
* branch on), ibk_min_ua, and each point's release and re-arm.
* Run time: about 5 s a run at tt, ss or ff, one thread (signoff sim, 2026-12-24; 30 mismatch samples
* at tt 166 s on one core).
.param vsup={vdd}
Vdd vdd 0 {vsup}
Vds vds 0 {vsup}
Vld vld 0 {vsup}
Ven en_s 0 {vsup}
Ren en_s en 1k
Vvf vf_s 0 0
Rvf vf_s vfast 1k
Rvr vf_s vres 100k
Rvs vf_s vslow 100k
Vpg pg_s 0 {0.5*vsup}
Rpg pg_s pg 10meg
XB vdd 0 en ib ibs ibv ibkb ts_bias
Vmibk ibk ibkb 0
XS vds 0 en pg vfast vres vslow ibs ibk hold ts_start

* ts_core's MA and MB on PG
XMA vld pg vds vds sg13_lv_pmos w=16u l=2u ng=2
XMB vld pg vds vds sg13_lv_pmos w=16u l=2u ng=2
* ts_amp's hold input: MH1, MRNS, MHCN and its hold inverter MIP/MIN
XHH1 vld hold vld vld sg13_lv_pmos w=2u l=0.13u
XHRNS vld hold 0 0 sg13_lv_nmos w=0.3u l=0.13u
XHHCN vld hold 0 0 sg13_lv_nmos w=0.3u l=0.13u
XHIP hb hold vld vld sg13_lv_pmos w=0.3u l=0.3u
XHIN hb hold 0 0 sg13_lv_nmos w=0.15u l=0.13u
* ts_amp's ib input (diode M0A/M0B and one mirror gate pair)
XA0A ib ib a0m 0 sg13_lv_nmos w=0.3u l=2u
XA0B a0m ib 0 0 sg13_lv_nmos w=0.3u l=2u
XA5A vld ib a5m 0 sg13_lv_nmos w=0.3u l=2u
XA5B a5m ib 0 0 sg13_lv_nmos w=0.3u l=2u
* ts_vmid's ibv input
XVNB ibv ibv 0 0 sg13_lv_nmos w=2u l=2u

.control
set wr_singlescale
set wr_vecnames
foreach vs 1.08 1.32
  alterparam vsup=$vs
  reset
  foreach tc -20 85
    option temp=$tc
    save v(vfast) v(xs.kick) v(vdd) i(vds) i(vmibk)
    dc vvf 0 0.8 0.002
    wrdata detector_{$vs}_{$tc}_up.txt v(vfast) v(xs.kick) v(vdd) i(vds) i(vmibk)
    dc vvf 0.8 0 -0.002
    wrdata detector_{$vs}_{$tc}_down.txt v(vfast) v(xs.kick) v(vdd) i(vds) i(vmibk)
  end
end
.endc
.end
