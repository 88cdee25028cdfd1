Demflux flip: wrong-state start, then set, reset and set with the loop's sign swapped

.param duty=0.5 bridge_offset=0 cstrap=10p clk_held=0 powerup=1
.include benches/channel.inc

* start in the wrong state (magnetization set, FLIP low), then set, reset and set again
* The bridge carries 1 mV/V of offset. These lines follow the fixture to replace its defaults.
.param flip_start=0 t_flip1=100u t_flip2=280u t_flip3=400u bridge_ratio=1e-3

Vfield hext 0 2

.save v(hext) v(sense_p) v(strn) v(flip) i(vsr_meas) @nbridge[mag]

.control
set wr_singlescale
set wr_vecnames
tran 1n 520u 0 50n uic
let field = v(hext)
let vout = v(sense_p) - v(strn)
let flip = v(flip)
let isr = i(vsr_meas)
let mag = @nbridge[mag]
wrdata flip.txt flip field vout isr mag
.endc
.end
