Demflux loop_offset: residual offset at zero field, chopping

* the clock at the worst duty cycle that the datasheet allows
.param duty=0.51 bridge_offset=0 cstrap=10p clk_held=0 powerup=1
.include benches/channel.inc

Vfield hext 0 0

.save v(bridge_p) v(bridge_n) v(nbridge#outp_i) v(nbridge#outn_i)

.control
set wr_singlescale
set wr_vecnames

* Stop at 100 us: over the 60 samples of a full sign-off run, the last four periods before
* 100 us sit within 0.07 uV of those before 110 us, and those within 0.03 uV of a 140 us run
tran 1n 100u 0 50n uic
let vbridge = v(nbridge#outp_i) - v(nbridge#outn_i)
let vterminal = v(bridge_p) - v(bridge_n)
wrdata loop_offset.txt vbridge vterminal
.endc
.end
