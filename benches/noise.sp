Demflux noise: input-referred noise with the choppers held, .noise estimate

* ngspice has no periodic noise analysis: each chopper phase is held in turn
.param duty=0.5 bridge_offset=0 cstrap=10p clk_held=1 powerup=0
.include benches/channel.inc

Vfield hext 0 0

.control
* input reference: 1 V across the bridge terminals
alter @vbreak_p[acmag] = 1

* phase 1 held: check the held clock, then the noise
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
* Run the noise from a freshly loaded circuit: with the drawn blocks, an operating point sought
* again from the one just found failed in the phase 2 transient fallback ("trouble with node clk").
reset
alter @vbreak_p[acmag] = 1
noise v(xdut.amp_outp, xdut.amp_outn) vbreak_p lin 3 99k 101k
setplot noise1
let en_ph1 = inoise_spectrum[1] * 1e9
echo "en_ph1_nv = $&en_ph1"
echo "en_nv = $&en_ph1"

* phase 2 held
alterparam clk_held = 0
reset
alter @vbreak_p[acmag] = 1
op
if abs(@nbridge[mag] - 1) > 1e-4
  echo "Error: the magnetization is not at rest"
end
if v(xdut.ph2) < v(vdd) / 2
  echo "Error: phase 2 is not held high"
end
reset
alter @vbreak_p[acmag] = 1
noise v(xdut.amp_outp, xdut.amp_outn) vbreak_p lin 3 99k 101k
setplot noise3
let en_ph2 = inoise_spectrum[1] * 1e9
echo "en_ph2_nv = $&en_ph2"
echo "en_nv = $&en_ph2"
.endc
.end
