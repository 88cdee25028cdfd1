* Demflux readout channel

.subckt demflux INP INN STRP STRN CLK FLIP OVR SRO VSR VSSR VDD VSS

* clock and bias
Xclock CLK ph1 ph1b ph2 ph2b VDD VSS clockgen
Xbias ib1 ib2 ib3 ib4 ib5 VDD VSS bias

* forward path
Xchop_in INP INN amp_inp amp_inn ph1 ph1b ph2 ph2b VDD VSS chopper
Xamp amp_inp amp_inn amp_outp amp_outn ib1 ib2 VDD VSS bridge_amp
Xchop_out amp_outp amp_outn int_inp int_inn ph1 ph1b ph2 ph2b VDD VSS chopper
Xint int_inp int_inn int_out vmid ib3 VDD VSS loop_filter

* swap the loop's sign with the magnetization
* FLIP high passes the integrator straight to the driver, low crosses it. The swap sits behind
* the loop filter so that every offset ahead of it cancels between the two states.
Xflip FLIP fph1 fph1b fph2 fph2b VDD VSS clockgen
Xswap int_out vmid drv_in drv_inb fph1 fph1b fph2 fph2b VDD VSS chopper

* strap drive
Xdrv drv_in drv_inb vmid STRP STRN STRP STRN ib4 VDD VSS strap_driver

* over-range flag: the integrator's output outside a window about VMID set by a string
* across the supply, so that the thresholds move with VDD only
Xovr int_out vmid OVR ib5 VDD VSS ovr_comp

* set/reset pulse on each FLIP edge, returned on its own pin VSSR
Xsr FLIP SRO VSR VSSR VDD VSS sr_driver

* estimated wire loads between blocks
Cw_amp_inp amp_inp VSS 15f
Cw_amp_inn amp_inn VSS 15f
Cw_amp_outp amp_outp VSS 30f
Cw_amp_outn amp_outn VSS 30f
Cw_int_inp int_inp VSS 20f
Cw_int_inn int_inn VSS 20f
Cw_int_out int_out VSS 30f
Cw_vmid vmid VSS 40f
Cw_drv_in drv_in VSS 20f
Cw_drv_inb drv_inb VSS 20f
Cw_ph1 ph1 VSS 60f
Cw_ph1b ph1b VSS 60f
Cw_ph2 ph2 VSS 60f
Cw_ph2b ph2b VSS 60f
Cw_fph1 fph1 VSS 30f
Cw_fph1b fph1b VSS 30f
Cw_fph2 fph2 VSS 30f
Cw_fph2b fph2b VSS 30f
Cw_ib1 ib1 VSS 40f
Cw_ib2 ib2 VSS 40f
Cw_ib3 ib3 VSS 60f
Cw_ib4 ib4 VSS 60f
Cw_ib5 ib5 VSS 40f
.ends demflux
