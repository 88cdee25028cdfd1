Demflux static field: FLIP held high, chopping

.param duty=0.5 bridge_offset=0 cstrap=10p clk_held=0 powerup=1 field=1
.include benches/channel.inc

Vfield hext 0 {field}

.save v(hext) v(sense_p) v(strn) v(xdut.int_out) v(xdut.vmid)

.control
set wr_singlescale
set wr_vecnames
tran 1n 200u 0 50n uic
let field = v(hext)
let vout = v(sense_p) - v(strn)
let vint = v(xdut.int_out) - v(xdut.vmid)
wrdata static_field.txt field vout vint
meas tran vout_avg avg vout from=150u to=200u
let vout_g = vout_avg / 0.25
echo "vout_g = $&vout_g"
.endc
.end
