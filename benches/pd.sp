* pd: supply current of the analog blocks with enable low, from a transient (a failed operating
* point would leave latches metastable, so none is trusted). en_a is held low by a kit buffer
* whose input is tied low through 1 kohm; the current is the mean over the last 1 us of 2 us.
* Run time at tt: see docs/design-notes.md (bench run times).
.include ../design/ts_core.spice
.include ../design/bobtherm_analog.spice
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 0.5
Vddl vddl_s 0 {vdd}
Rddl vddl_s vddl 0.5
Ven en_s 0 0
Ren en_s en_p 1k
XBENA en_a en_p vddl 0 sg13g2_buf_1
XANA vdda 0 en_a fslow bobtherm_analog
XBFS fslow_b fslow vddl 0 sg13g2_buf_1
Cfsb fslow_b 0 2f
.option method=gear reltol=1e-4
.tran 1n 2u
.meas tran i_pd avg i(vdda) from=1u to=2u
.meas tran i_pd_na param='-i_pd*1e9'
.meas tran fslow_max max v(fslow) from=1u to=2u
.end
