* The loop's settled states for tcurve, supply and loop (benches/post/states.py):
* generated, do not edit by hand; remade by `make states` from the runs of 2026-12-24.
* Key: kp (sg13g2_lv_nmos_ctl, the MOS corner), kr (rsh_rppd, the passives), supply, temperature.
if (abs(kp - (0.4939)) < 0.001) & (abs(kr - (286)) < 0.5) & (abs(st_v - (1.08)) < 0.001) & (abs(st_t - (-20)) < 0.01)
  set st_found = 1
  set st_pg = 0.480910
  set st_vf = 0.701603
  set st_vr = 0.701562
  set st_vs = 0.505396
  set st_o1 = 0.502112
end
if (abs(kp - (0.4939)) < 0.001) & (abs(kr - (286)) < 0.5) & (abs(st_v - (1.2)) < 0.001) & (abs(st_t - (-20)) < 0.01)
  set st_found = 1
  set st_pg = 0.601823
  set st_vf = 0.701557
  set st_vr = 0.701486
  set st_vs = 0.505328
  set st_o1 = 0.619905
end
if (abs(kp - (1.208)) < 0.001) & (abs(kr - (260)) < 0.5) & (abs(st_v - (1.2)) < 0.001) & (abs(st_t - (-20)) < 0.01)
  set st_found = 1
  set st_pg = 0.635415
  set st_vf = 0.670974
  set st_vr = 0.670846
  set st_vs = 0.465261
  set st_o1 = 0.669260
end
if (abs(kp - (1.208)) < 0.001) & (abs(kr - (260)) < 0.5) & (abs(st_v - (1.2)) < 0.001) & (abs(st_t - (22)) < 0.01)
  set st_found = 1
  set st_pg = 0.623322
  set st_vf = 0.696858
  set st_vr = 0.696763
  set st_vs = 0.457721
  set st_o1 = 0.667371
end
if (abs(kp - (1.208)) < 0.001) & (abs(kr - (260)) < 0.5) & (abs(st_v - (1.2)) < 0.001) & (abs(st_t - (27)) < 0.01)
  set st_found = 1
  set st_pg = 0.621986
  set st_vf = 0.700037
  set st_vr = 0.699996
  set st_vs = 0.456776
  set st_o1 = 0.667361
end
if (abs(kp - (1.431)) < 0.001) & (abs(kr - (234)) < 0.5) & (abs(st_v - (1.2)) < 0.001) & (abs(st_t - (-20)) < 0.01)
  set st_found = 1
  set st_pg = 0.669284
  set st_vf = 0.640844
  set st_vr = 0.640788
  set st_vs = 0.424516
  set st_o1 = 0.720985
end
if (abs(kp - (1.431)) < 0.001) & (abs(kr - (234)) < 0.5) & (abs(st_v - (1.32)) < 0.001) & (abs(st_t - (-20)) < 0.01)
  set st_found = 1
  set st_pg = 0.789917
  set st_vf = 0.640827
  set st_vr = 0.640750
  set st_vs = 0.424483
  set st_o1 = 0.838863
end
if (abs(kp - (1.431)) < 0.001) & (abs(kr - (234)) < 0.5) & (abs(st_v - (1.32)) < 0.001) & (abs(st_t - (75)) < 0.01)
  set st_found = 1
  set st_pg = 0.761855
  set st_vf = 0.705119
  set st_vr = 0.704948
  set st_vs = 0.405198
  set st_o1 = 0.836241
end
if (abs(kp - (1.431)) < 0.001) & (abs(kr - (234)) < 0.5) & (abs(st_v - (1.32)) < 0.001) & (abs(st_t - (85)) < 0.01)
  set st_found = 1
  set st_pg = 0.759267
  set st_vf = 0.712428
  set st_vr = 0.712258
  set st_vs = 0.402600
  set st_o1 = 0.836803
end
if (abs(kp - (1.431)) < 0.001) & (abs(kr - (286)) < 0.5) & (abs(st_v - (1.32)) < 0.001) & (abs(st_t - (-20)) < 0.01)
  set st_found = 1
  set st_pg = 0.825226
  set st_vf = 0.590727
  set st_vr = 0.590664
  set st_vs = 0.403945
  set st_o1 = 0.857569
end
