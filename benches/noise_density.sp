Demflux noise density: input-referred noise with phase 1 held, .noise estimate

.param duty=0.5 bridge_offset=0 cstrap=10p clk_held=1 powerup=0
.include benches/channel.inc

Vfield hext 0 0

.control
set wr_singlescale
set wr_vecnames
alter @vbreak_p[acmag] = 1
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
* Run the noise from a freshly loaded circuit, as the noise bench does
reset
alter @vbreak_p[acmag] = 1
noise v(xdut.amp_outp, xdut.amp_outn) vbreak_p dec 10 10 1meg
setplot noise1
let en_nv = inoise_spectrum * 1e9
wrdata noise_density.txt en_nv
* ten points a decade from 10 Hz put 100 kHz at index 40
let en_100k_nv = en_nv[40]
echo "en_100k_nv = $&en_100k_nv"
.endc
.end
