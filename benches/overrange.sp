Demflux over-range: +2 G, 15 G for 100 us, then +2 G, FLIP from the sequencer

.param duty=0.5 bridge_offset=0 cstrap=10p clk_held=0 powerup=1
.include benches/channel.inc

* sequencer released once the supplies are up, bond wires on the supply pins
.param sequencer=1 t_release=10u bond=1

* step past the range in the first set state, once it has settled
Vfield hext 0 pwl(0 2 170u 2 171u 15 270u 15 271u 2)

.save v(hext) v(sense_p) v(strn) v(flip) v(ovr) v(valid) v(done)

.control
set wr_singlescale
set wr_vecnames

* keep the transient's truncation control at its default of 7
* ngspice lowers trtol to 1 for the whole circuit once XSPICE devices are present, which
* made this run several times slower; the sequencer's events are 10 us apart.
set xtrtol=7
* Steps of at most 20 ns. With 50 ns, as in the flip bench, the Newton iterations at one time
* point ran away at the strap and bridge nodes at tt and ss_cold, with the loop at its rail or
* leaving it ("Over-range case stopped at tt and ss_cold by diverging Newton iterations").
tran 1n 620u 0 20n uic
let field = v(hext)
let vout = v(sense_p) - v(strn)
let flip = v(flip)
let ovr = v(ovr)
let valid = v(valid)
let done = v(done)
wrdata overrange.txt field vout flip ovr valid done
.endc
.end
