Demflux loop_dc: static transfer over +-2 G, chopping

.param duty=0.5 bridge_offset=0 cstrap=10p clk_held=0 powerup=1
.include benches/channel.inc

* field plateaus of 100 us, the first long enough for start-up
Vfield hext 0 pwl(0 -2 150u -2 151u -1 250u -1 251u 0 350u 0 351u 1 450u 1 451u 2 550u 2)

.save v(hext) v(sense_p) v(strn) v(xdut.int_out) v(xdut.vmid)

.control
set wr_singlescale
set wr_vecnames
tran 1n 550u 0 50n uic
let field = v(hext)
let vout = v(sense_p) - v(strn)
let vint = v(xdut.int_out) - v(xdut.vmid)
wrdata loop_dc.txt field vout vint
.endc
.end
