* Control lines shared by tcurve, supply and loop, included in their control blocks after an op,
* with st_v and st_t set to the first point's supply and temperature: the key, the lookup in the
* settled-state table (benches/states.ctl), and state_start.txt (benches/post/states.py). Sets
* st_found (0 or 1), when found st_pg, st_vf, st_vr, st_vs, st_o1, and the key as strings
* (st_key) for state_end.txt, which the deck writes after its first point.
let kp = v(kproc)
let kr = v(kres)
set st_found = 0
.include states.ctl
set st_key = "kp=$&kp kr=$&kr vdd=$&st_v temp=$&st_t"
if $st_found = 1
  echo "$st_key found=1 pg=$st_pg vfast=$st_vf vres=$st_vr vslow=$st_vs o1=$st_o1" > state_start.txt
else
  echo "$st_key found=0" > state_start.txt
end
echo "settled-state table: found=$st_found for $st_key"
