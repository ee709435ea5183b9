* start_detector: ts_start's kick detector (design review N1), drawn block alone with ts_bias
* The circuit of benches/detector.sp, measured in ngspice itself: vfast swept by a bench source
* through 1 kohm from 0 to 0.8 V and back (DC, each point continuing from the one before), at both
* supply ends (1.08, 1.32 V) and both temperature ends (-20, 85 C). ts_start (the extraction, from
* signoff) is fed by ts_bias (its xschem netlist) and loaded as in the macro: PG by MA and MB's
* gates, hold by ts_amp's hold inputs, vres and vslow through 100 kohm to the vfast source.
* At each point the kick must start requested (high) and end released on the way up, the reverse on
* the way down, with one edge through VDD/2 in each sweep; otherwise the point's release reads 1 V
* and its re-arm 0 V, which fail both rows.
* Prints: rel_max_v (highest release of the four points), arm_min_v (lowest re-arm), hyst_min_v
* (least release - re-arm at one point), and a line a point with its release and re-arm; the
* measures print relm and armm (each point's, on no row).
* Run time: about 5 s a corner, one thread (signoff sim, 2026-12-24).
.include ../build/xschem/ts_bias.spice
.include ../build/xschem/ts_start.spice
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
XB vdd 0 en ib ibs ibv ibk ts_bias
XS vds 0 en pg vfast vres vslow ibs ibk hold ts_start
* ts_core's MA and MB on PG
XMA vld pg vds vds sg13_lv_pmos w=16u l=2u ng=2
XMB vld pg vds vds sg13_lv_pmos w=16u l=2u ng=2
* ts_amp's hold input: MH1, MRNS, MHCN and its hold inverter
XHH1 vld hold vld vld sg13_lv_pmos w=2u l=0.13u
XHRNS vld hold 0 0 sg13_lv_nmos w=0.3u l=0.13u
XHHCN vld hold 0 0 sg13_lv_nmos w=0.3u l=0.13u
XHIP hb hold vld vld sg13_lv_pmos w=0.3u l=0.3u
XHIN hb hold 0 0 sg13_lv_nmos w=0.15u l=0.13u
* ts_amp's ib input and ts_vmid's ibv input
XA0A ib ib a0m 0 sg13_lv_nmos w=0.3u l=2u
XA0B a0m ib 0 0 sg13_lv_nmos w=0.3u l=2u
XVNB ibv ibv 0 0 sg13_lv_nmos w=2u l=2u

.control
set num_threads=1
set relmax = -1
set armmin = 9
set hystmin = 9
foreach vs 1.08 1.32
  alterparam vsup=$vs
  reset
  foreach tc -20 85
    option temp=$tc
    save v(vfast) v(xs.kick)
    * up: requested at 0, released at 0.8 V, one edge
    dc vvf 0 0.8 0.002
    let hv = $vs / 2
    let h = v(xs.kick) gt hv
    let n = length(h)
    let ok = (h[0] eq 1) and (h[n-1] eq 0) and (mean(abs(h[1,n-1] - h[0,n-2])) * (n - 1) eq 1)
    let rel = 1
    if ok
      meas dc relm find v(vfast) when v(xs.kick)=hv fall=1
      let rel = relm
    end
    set rel = "$&rel"
    * down: released at 0.8 V, requested at 0, one edge
    dc vvf 0.8 0 -0.002
    let hv = $vs / 2
    let h = v(xs.kick) gt hv
    let n = length(h)
    let ok = (h[0] eq 0) and (h[n-1] eq 1) and (mean(abs(h[1,n-1] - h[0,n-2])) * (n - 1) eq 1)
    let arm = 0
    if ok
      meas dc armm find v(vfast) when v(xs.kick)=hv rise=1
      let arm = armm
    end
    let hy = $rel - arm
    set arm = "$&arm"
    set hy = "$&hy"
    echo "point $vs V $tc C: release $rel V, re-arm $arm V"
    if $rel > $relmax
      set relmax = $rel
    end
    if $arm < $armmin
      set armmin = $arm
    end
    if $hy < $hystmin
      set hystmin = $hy
    end
  end
end
echo "rel_max_v = $relmax"
echo "arm_min_v = $armmin"
echo "hyst_min_v = $hystmin"
.endc
.end
