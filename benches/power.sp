Demflux power: quiescent supply power, chopping, zero field

.param duty=0.5 bridge_offset=0 cstrap=10p clk_held=0 powerup=1
.include benches/channel.inc

Vfield hext 0 0

.save v(sense_p) v(strn) v(vdd) i(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 1n 140u 0 50n uic
let idd = -i(vdd)
let istrap = (v(sense_p) - v(strn)) / 250
let vsupply = v(vdd)
wrdata power.txt idd istrap vsupply
.endc
.end
