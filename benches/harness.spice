* The analog macro as the benches settle, wake, pd, tcurve and supply see it: design/ts_core.spice
* and design/bobtherm_analog.spice on their own supply (vdda, measured by Vdda) through 0.5 ohm;
* en_a driven by a kit buffer (sg13g2_buf_1, pins X A VDD VSS) from the deck's own source en_s
* through 1 kohm; fslow loaded by the input of another kit buffer, as the controller loads it.
.include ../design/ts_core.spice
.include ../design/bobtherm_analog.spice
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 0.5
Vddl vddl_s 0 {vdd}
Rddl vddl_s vddl 0.5
Ren en_s en_p 1k
XBENA en_a en_p vddl 0 sg13g2_buf_1
XANA vdda 0 en_a fslow bobtherm_analog
XBFS fslow_b fslow vddl 0 sg13g2_buf_1
Cfsb fslow_b 0 2f
