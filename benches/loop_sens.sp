Demflux loop_sens: sensitivity from two field plateaus, chopping

.param duty=0.5 bridge_offset=0 cstrap=10p clk_held=0 powerup=1
.include benches/channel.inc

* -1 G through start-up, then +1 G long enough to settle and average four periods
Vfield hext 0 pwl(0 -1 120u -1 121u 1 220u 1)

.save v(hext) v(sense_p) v(strn)

.control
set wr_singlescale
set wr_vecnames
tran 1n 220u 0 50n uic
let field = v(hext)
let vout = v(sense_p) - v(strn)
wrdata loop_sens.txt field vout
.endc
.end
