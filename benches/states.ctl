* The loop's settled states for tcurve, supply and loop (benches/post/states.py):
* generated, do not edit by hand; remade by `make states` from the runs of 2026-12-24.
* Key: kp (sg13g2_lv_nmos_ctl, the MOS corner), kr (rsh_rppd, the passives), supply, temperature.
if (abs(kp - (0.4939)) < 0.001) & (abs(kr - (286)) < 0.5) & (abs(st_v - (1.08)) < 0.001) & (abs(st_t - (-20)) < 0.01)
  set st_found = 1
  set st_pg = 0.480650
  set st_vf = 0.702052
  set st_vr = 0.701934
  set st_vs = 0.505205
  set st_o1 = 0.501162
end
if (abs(kp - (0.4939)) < 0.001) & (abs(kr - (286)) < 0.5) & (abs(st_v - (1.2)) < 0.001) & (abs(st_t - (-20)) < 0.01)
  set st_found = 1
  set st_pg = 0.601574
  set st_vf = 0.701999
  set st_vr = 0.701864
  set st_vs = 0.505168
  set st_o1 = 0.618945
end
if (abs(kp - (1.208)) < 0.001) & (abs(kr - (260)) < 0.5) & (abs(st_v - (1.2)) < 0.001) & (abs(st_t - (-20)) < 0.01)
  set st_found = 1
  set st_pg = 0.635111
  set st_vf = 0.671519
  set st_vr = 0.671482
  set st_vs = 0.465269
  set st_o1 = 0.668102
end
if (abs(kp - (1.208)) < 0.001) & (abs(kr - (260)) < 0.5) & (abs(st_v - (1.2)) < 0.001) & (abs(st_t - (22)) < 0.01)
  set st_found = 1
  set st_pg = 0.622961
  set st_vf = 0.697533
  set st_vr = 0.697483
  set st_vs = 0.457823
  set st_o1 = 0.666080
end
if (abs(kp - (1.208)) < 0.001) & (abs(kr - (260)) < 0.5) & (abs(st_v - (1.2)) < 0.001) & (abs(st_t - (27)) < 0.01)
  set st_found = 1
  set st_pg = 0.621624
  set st_vf = 0.700745
  set st_vr = 0.700687
  set st_vs = 0.456667
  set st_o1 = 0.666048
end
if (abs(kp - (1.431)) < 0.001) & (abs(kr - (234)) < 0.5) & (abs(st_v - (1.2)) < 0.001) & (abs(st_t - (-20)) < 0.01)
  set st_found = 1
  set st_pg = 0.668944
  set st_vf = 0.641500
  set st_vr = 0.641452
  set st_vs = 0.424628
  set st_o1 = 0.719653
end
if (abs(kp - (1.431)) < 0.001) & (abs(kr - (234)) < 0.5) & (abs(st_v - (1.32)) < 0.001) & (abs(st_t - (-20)) < 0.01)
  set st_found = 1
  set st_pg = 0.789575
  set st_vf = 0.641481
  set st_vr = 0.641344
  set st_vs = 0.424494
  set st_o1 = 0.837485
end
if (abs(kp - (1.431)) < 0.001) & (abs(kr - (234)) < 0.5) & (abs(st_v - (1.32)) < 0.001) & (abs(st_t - (80)) < 0.01)
  set st_found = 1
  set st_pg = 0.760075
  set st_vf = 0.709775
  set st_vr = 0.709619
  set st_vs = 0.404018
  set st_o1 = 0.834659
end
if (abs(kp - (1.431)) < 0.001) & (abs(kr - (234)) < 0.5) & (abs(st_v - (1.32)) < 0.001) & (abs(st_t - (85)) < 0.01)
  set st_found = 1
  set st_pg = 0.758739
  set st_vf = 0.713545
  set st_vr = 0.713392
  set st_vs = 0.402721
  set st_o1 = 0.834935
end
if (abs(kp - (1.431)) < 0.001) & (abs(kr - (286)) < 0.5) & (abs(st_v - (1.32)) < 0.001) & (abs(st_t - (-20)) < 0.01)
  set st_found = 1
  set st_pg = 0.824953
  set st_vf = 0.591218
  set st_vr = 0.591118
  set st_vs = 0.403815
  set st_o1 = 0.856466
end
