Demflux flip: wrong-state start, then set, reset and set with the loop's sign swapped

.param duty=0.5 bridge_offset=0 cstrap=10p clk_held=0 powerup=1
.include benches/channel.inc

* start in the wrong state (magnetization set, FLIP low in reset), then set, reset and set
* again from the sequencer, with bond wires on the supply pins
* The sequencer's reset is released at 100 us, and its first set comes two periods later, at
* 121 us; its states last 160 us. The bridge carries 1 mV/V of offset. These lines follow the
* fixture to replace its defaults.
.param sequencer=1 t_release=100u bond=1 bridge_ratio=1e-3

Vfield hext 0 2

.save v(hext) v(sense_p) v(strn) v(flip) v(ovr) v(valid) v(done) i(vsr_meas) @nbridge[mag]

.control
set wr_singlescale
set wr_vecnames

* keep the transient's truncation control at its default of 7
* ngspice lowers trtol to 1 for the whole circuit once XSPICE devices are present, which
* made this run several times slower; the sequencer's events are 10 us apart.
set xtrtol=7
tran 1n 590u 0 50n uic
let field = v(hext)
let vout = v(sense_p) - v(strn)
let flip = v(flip)
let isr = i(vsr_meas)
let mag = @nbridge[mag]
let ovr = v(ovr)
let valid = v(valid)
let done = v(done)
wrdata flip.txt flip field vout isr mag ovr valid done
.endc
.end
