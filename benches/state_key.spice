* The key of the settled-state table (benches/states.ctl), read by a deck's control block after an
* op: the kit's MOS corner (its parameter sg13g2_lv_nmos_ctl differs at tt, ss, ff, sf and fs) and
* passives (rsh_rppd: typ, bcs, wcs), each a bench-side voltage on 1 kohm, tied to nothing of the
* macro.
Bkp kproc 0 V={sg13g2_lv_nmos_ctl}
Rkp kproc 0 1k
Bkr kres 0 V={rsh_rppd}
Rkr kres 0 1k
