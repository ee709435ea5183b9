* The loop's settled states for tcurve, supply and loop (benches/post/states.py):
* generated, do not edit by hand; remade by `make states` from the runs of 2026-12-24.
* Key: kp (sg13g2_lv_nmos_ctl, the MOS corner), kr (rsh_rppd, the passives), supply, temperature.
if (abs(kp - (0.4939)) < 0.001) & (abs(kr - (286)) < 0.5) & (abs(st_v - (1.08)) < 0.001) & (abs(st_t - (-20)) < 0.01)
  set st_found = 1
  set st_pg = 0.480655
  set st_vf = 0.702020
  set st_vr = 0.701935
  set st_vs = 0.505166
  set st_o1 = 0.501143
end
if (abs(kp - (0.4939)) < 0.001) & (abs(kr - (286)) < 0.5) & (abs(st_v - (1.2)) < 0.001) & (abs(st_t - (-20)) < 0.01)
  set st_found = 1
  set st_pg = 0.601572
  set st_vf = 0.701974
  set st_vr = 0.702023
  set st_vs = 0.505352
  set st_o1 = 0.618997
end
if (abs(kp - (1.208)) < 0.001) & (abs(kr - (260)) < 0.5) & (abs(st_v - (1.2)) < 0.001) & (abs(st_t - (-20)) < 0.01)
  set st_found = 1
  set st_pg = 0.635106
  set st_vf = 0.671517
  set st_vr = 0.671451
  set st_vs = 0.465326
  set st_o1 = 0.668162
end
if (abs(kp - (1.208)) < 0.001) & (abs(kr - (260)) < 0.5) & (abs(st_v - (1.2)) < 0.001) & (abs(st_t - (22)) < 0.01)
  set st_found = 1
  set st_pg = 0.622958
  set st_vf = 0.697532
  set st_vr = 0.697456
  set st_vs = 0.457762
  set st_o1 = 0.666083
end
if (abs(kp - (1.208)) < 0.001) & (abs(kr - (260)) < 0.5) & (abs(st_v - (1.2)) < 0.001) & (abs(st_t - (27)) < 0.01)
  set st_found = 1
  set st_pg = 0.621623
  set st_vf = 0.700743
  set st_vr = 0.700692
  set st_vs = 0.456785
  set st_o1 = 0.666043
end
if (abs(kp - (1.431)) < 0.001) & (abs(kr - (234)) < 0.5) & (abs(st_v - (1.2)) < 0.001) & (abs(st_t - (-20)) < 0.01)
  set st_found = 1
  set st_pg = 0.668947
  set st_vf = 0.641477
  set st_vr = 0.641385
  set st_vs = 0.424582
  set st_o1 = 0.719634
end
if (abs(kp - (1.431)) < 0.001) & (abs(kr - (234)) < 0.5) & (abs(st_v - (1.32)) < 0.001) & (abs(st_t - (-20)) < 0.01)
  set st_found = 1
  set st_pg = 0.789569
  set st_vf = 0.641491
  set st_vr = 0.641445
  set st_vs = 0.424572
  set st_o1 = 0.837491
end
if (abs(kp - (1.431)) < 0.001) & (abs(kr - (234)) < 0.5) & (abs(st_v - (1.32)) < 0.001) & (abs(st_t - (75)) < 0.01)
  set st_found = 1
  set st_pg = 0.761354
  set st_vf = 0.706206
  set st_vr = 0.706067
  set st_vs = 0.405341
  set st_o1 = 0.834433
end
if (abs(kp - (1.431)) < 0.001) & (abs(kr - (234)) < 0.5) & (abs(st_v - (1.32)) < 0.001) & (abs(st_t - (85)) < 0.01)
  set st_found = 1
  set st_pg = 0.758746
  set st_vf = 0.713539
  set st_vr = 0.713358
  set st_vs = 0.402668
  set st_o1 = 0.834925
end
if (abs(kp - (1.431)) < 0.001) & (abs(kr - (286)) < 0.5) & (abs(st_v - (1.32)) < 0.001) & (abs(st_t - (-20)) < 0.01)
  set st_found = 1
  set st_pg = 0.824956
  set st_vf = 0.591228
  set st_vr = 0.591096
  set st_vs = 0.403877
  set st_o1 = 0.856492
end
