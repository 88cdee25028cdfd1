Demflux loop_ac: chopping step response and held loop break

.param duty=0.5 bridge_offset=0 cstrap=10p clk_held=0 powerup=1
.include benches/channel.inc

* small field step once the loop has settled
Vfield hext 0 pwl(0 0 150u 0 150.01u 0.2 350u 0.2)

.save v(hext) v(sense_p) v(strn) v(bridge_p) v(bridge_n) v(inp) v(inn) i(vbreak_p) i(vbreak_n) v(vdd) v(xdut.ph1) v(xdut.ph2)

.control
set wr_singlescale
set wr_vecnames

* step response while chopping
tran 1n 350u 0 50n uic
let field = v(hext)
let vout = v(sense_p) - v(strn)
wrdata step.txt field vout

* loop break at the bridge terminals, phase 1 held
alterparam clk_held = 1
alterparam powerup = 0
reset
* Reach the operating point by a 40 us transient, not ngspice's 10 us: the set/reset
* capacitor charges through the strap with a 3.3 us time constant, and after 10 us its pulse
* still holds the magnetization 3 % high. The transient ramps the sources up over 5 us in
* 10 ns steps, as the channel's power-up benches do: with the supplies stepped to full at its
* first time point and 100 ns steps, the Newton iterations took the bridge and strap nodes far
* outside the supplies and the phase 2 search at ss_cold ended in NaN at every node.
optran 1 1 1 10n 40u 5u
op
if abs(@nbridge[mag] - 1) > 1e-4
  echo "Error: the magnetization is not at rest"
end
if v(xdut.ph1) < v(vdd) / 2
  echo "Error: phase 1 is not held high"
end
* Start each analysis from a freshly loaded circuit. With the drawn blocks, an operating point
* sought again from the one just found failed in the phase 2 transient fallback ("trouble with
* node clk"), where a fresh start converges as the checked one did.
reset
alter @vbreak_p[acmag] = 1
alter @vbreak_n[acmag] = 1
alter @vbreak_n[acphase] = 180
ac dec 20 100 100meg
let vout = v(bridge_p) - v(bridge_n)
let vin = v(inp) - v(inn)
wrdata loop_held1_v.txt vout vin
reset
alter @ibreak_p[acmag] = 1
alter @ibreak_n[acmag] = 1
alter @ibreak_n[acphase] = 180
ac dec 20 100 100meg
let ifwd = (i(vbreak_n) - i(vbreak_p)) / 2
wrdata loop_held1_i.txt ifwd

* loop break at the bridge terminals, phase 2 held
alterparam clk_held = 0
reset
op
if abs(@nbridge[mag] - 1) > 1e-4
  echo "Error: the magnetization is not at rest"
end
if v(xdut.ph2) < v(vdd) / 2
  echo "Error: phase 2 is not held high"
end
reset
alter @vbreak_p[acmag] = 1
alter @vbreak_n[acmag] = 1
alter @vbreak_n[acphase] = 180
ac dec 20 100 100meg
let vout = v(bridge_p) - v(bridge_n)
let vin = v(inp) - v(inn)
wrdata loop_held0_v.txt vout vin
reset
alter @ibreak_p[acmag] = 1
alter @ibreak_n[acmag] = 1
alter @ibreak_n[acphase] = 180
ac dec 20 100 100meg
let ifwd = (i(vbreak_n) - i(vbreak_p)) / 2
wrdata loop_held0_i.txt ifwd

.endc
.end
