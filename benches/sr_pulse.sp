Demflux set/reset pulse into the bench strap
.include ip/sr_driver.spice

* feed the logic supply, and the pulse supply through its board network
Vdd VDDB 0 {vdd}
Vsr SUP 0 {vdd}
Rsr SUP SUPL 0.2
Lsr SUPL VSRB 5n
Cres VSRB 0 4.7u

* bond each supply pin to the board
Rwdd VDDB VDDW 50m
Lwdd VDDW VDD 1n
Rwss 0 VSSW 50m
Lwss VSSW VSS 1n
Rwsr VSRB VSRW 50m
Lwsr VSRW VSR 1n
Rwssr 0 VSSRW 50m
Lwssr VSSRW VSSR 1n

* set a few us in, reset once the set pulse has died away
Vflip FLIPS 0 dc 0 PULSE(0 {vdd} 2u 10n 10n 20u 100u)
Rflip FLIPS FLIP 1k

Xdrv FLIP SRO VSR VSSR VDD VSS sr_driver

* tie the substrate to the board under the die
* Held by inductors alone, the die's common mode has no capacitance to the
* board, and ngspice stops on it with 'timestep too small'.
Cdie VSS 0 2p

* strap through the series capacitor, SRN at the board's ground
Csr SRO SRP 1u
Rstrap SRP SRM 2.5
Lstrap SRM SRN 10n
Vstrap SRN 0 0

* force a known current for the on resistance, off during the transient
Iforce SRO 0 dc 0

.control
set wr_singlescale
set wr_vecnames
save v(flips) v(vddb) v(vdd) v(vss) v(vsrb) v(vsr) v(vssr) v(sro) v(xdrv.gp) v(xdrv.gn) i(vstrap) i(vsr) i(vdd)
save @n.xdrv.xmp.nsg13_hv_pmos[ids] @n.xdrv.xmn.nsg13_hv_nmos[ids]

* quiescent current with FLIP held low
op
let iq_low = -i(vdd) - i(vsr)
let iq_low_na = iq_low*1e9
echo "iq_low_na = $&iq_low_na"

* both edges and their pulses
tran 0.5n 42u
let flip = v(flips)
let vsupply = v(vddb)
let isr = i(vstrap)
let vgsn = v(xdrv.gn) - v(vssr)
let vsgp = v(vsr) - v(xdrv.gp)
let ip = @n.xdrv.xmp.nsg13_hv_pmos[ids]
let in = @n.xdrv.xmn.nsg13_hv_nmos[ids]
let dvdd = v(vdd) - v(vddb)
let dvss = v(vss)
wrdata sr_pulse.txt flip vsupply isr vgsn vsgp ip in dvdd dvss

* reservoir droop during the set pulse
meas tran vsr_min min v(vsrb) from=2u to=22u
let vdd_rest = v(vsrb)[0]
let droop_v = vdd_rest - vsr_min
echo "droop_v = $&droop_v"

* charge from the pulse supply and the logic supply for one set and one reset
meas tran q_pulse integ i(vsr) from=1u to=42u
meas tran q_logic integ i(vdd) from=1u to=42u
let cycle_charge_uc = -q_pulse * 1e6
let logic_charge_nc = -q_logic * 1e9
let cycle_energy_uj = -(q_pulse + q_logic) * v(vddb)[0] * 1e6
echo "cycle_charge_uc = $&cycle_charge_uc"
echo "logic_charge_nc = $&logic_charge_nc"
echo "cycle_energy_uj = $&cycle_energy_uj"

* hold FLIP high, then 0.1 A out of SRO through the PMOS
let high = v(vddb)[0]
alter vflip dc = $&high
op
let iq_high = -i(vdd) - i(vsr)
let iq_high_na = iq_high*1e9
echo "iq_high_na = $&iq_high_na"
alter iforce dc = 0.1
op
let ron_p = (v(vsr) - v(sro))/0.1
echo "ron_p_ohm = $&ron_p"
echo "ron_ohm = $&ron_p"

* hold FLIP low, then 0.1 A into SRO through the NMOS
alter vflip dc = 0
alter iforce dc = -0.1
op
let ron_n = (v(sro) - v(vssr))/0.1
echo "ron_n_ohm = $&ron_n"
echo "ron_ohm = $&ron_n"
.endc
.end
