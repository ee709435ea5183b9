* pd: supply current of the analog blocks with enable low, from a transient (a failed operating
* point would leave latches metastable, so none is trusted). en_a is held low by a kit buffer
* whose input is tied low through 1 kohm; the current is the mean over the last 1 us of 2 us.
* Run time at tt: under 10 s at ff, one thread, with 8 to 14 runs sharing 8 cores (signoff run, 2026-12-23).
.include harness.spice
Ven en_s 0 0
.tran 1n 2u
.meas tran i_pd avg i(vdda) from=1u to=2u
.meas tran i_pd_na param='-i_pd*1e9'
.meas tran fslow_max max v(fslow) from=1u to=2u
.end
