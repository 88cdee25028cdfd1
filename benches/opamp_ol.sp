* Op-amp open loop

* supply, bias and common mode
Vsup VDD 0 {vdd}
Vss VSS 0 0
Ibias IB VSS 10u
Vcm CM 0 {vdd/2}
Vin INP CM dc 0 ac 1

* unity-gain DC bias, open at signal frequencies
* Keep Rdc far below the 1 TOhm that rshunt puts on every node: with 1 GOhm the divider read as
* 3.0 to 3.7 mV of offset.
Xdut INP INN OUT IB VDD VSS opamp_loaded
Rdc OUT INN 1meg
Cdc INN VSS 1

* load of one bridge amplifier output
CL OUT VSS 3p
RL OUT CM 12.5k

.control
* quiescent current
op
let iq_ma = -i(vsup)*1e3
let vout_dc = v(out)
let offset_mv = (v(out) - v(inp)) * 1e3
echo "iq_ma = $&iq_ma"
echo "vout_dc = $&vout_dc"
echo "offset_mv = $&offset_mv"

* open-loop gain and phase
ac dec 20 0.1 1g
let gain_db = vdb(out)
let phase_deg = 180/pi*cph(out)
meas ac a0_db find gain_db at=1
meas ac ugf find frequency when gain_db=0
meas ac phase_ugf find phase_deg when gain_db=0
meas ac a1meg_db find gain_db at=1meg
let pm_deg_ol = 180 + phase_ugf
echo "a0_db = $&a0_db"
echo "pm_deg_ol = $&pm_deg_ol"

* Take GBW from the gain at 1 MHz, on the dominant-pole slope. The nulling zero lifts
* the gain near the unity crossing, so the crossing itself reads high.
let gbw_mhz = 10^(a1meg_db/20)
let ugf_mhz = ugf/1e6
echo "gbw_mhz = $&gbw_mhz"
echo "ugf_mhz = $&ugf_mhz"

* input noise at 100 kHz
noise v(out) vin dec 1 100k 100k
setplot noise1
let en_nv = inoise_spectrum*1e9
echo "en_nv = $&en_nv"
.endc
.end
