Demflux noise density: input-referred noise with phase 1 held, .noise estimate

.param duty=0.5 bridge_offset=0 cstrap=10p clk_held=1 powerup=0
.include benches/channel.inc

Vfield hext 0 0

.control
set wr_singlescale
set wr_vecnames
alter @vbreak_p[acmag] = 1
op
if v(xdut.ph1) < v(vdd) / 2
  echo "Error: phase 1 is not held high"
end
noise v(xdut.amp_outp, xdut.amp_outn) vbreak_p dec 10 10 1meg
setplot noise1
let en_nv = inoise_spectrum * 1e9
wrdata noise_density.txt en_nv
* ten points a decade from 10 Hz put 100 kHz at index 40
let en_100k_nv = en_nv[40]
echo "en_100k_nv = $&en_100k_nv"
.endc
.end
