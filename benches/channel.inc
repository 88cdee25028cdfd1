* Whole-channel fixture

.include ip/clockgen.spice
.include ip/bridge_amp.spice
.include ip/loop_filter.spice
.include ip/demflux.spice

* flip, sequencer, package and bridge offset defaults; a bench sets its own after including this file
.param flip_start=1 t_flip1=1 t_flip2=2 t_flip3=3 bridge_ratio=0
.param sequencer=0 t_release=100u bond=0

* IP supply and bridge excitation, fed apart so that the IP current reads alone
* With powerup = 1 a transient starts with uic from all nodes at zero and powers up on the
* 5 us ramp, because the loop's operating point is found only by luck. Give those transients a
* 1 ns step: with 20 ns the first time step at ff and 85 C failed at 0.2 ns on the loop filter
* op-amp's bias node. An operating point needs powerup = 0, because ngspice's transient
* fallback for a failed operating point starts the sources from their time-zero values. The DC
* value must stay as well: with the supplies given by pwl alone, source stepping failed.
Vdd vdd 0 dc {vdd} pwl(0 {vdd*(1-powerup)} 5u {vdd})
Vexc exc 0 dc {vdd} pwl(0 {vdd*(1-powerup)} 5u {vdd})

* Clock through 1 kOhm with 10 ns edges; clk_held = 1 holds it high from the start. The
* first edge comes 1 us in, because an edge at the first time point stalled a mismatch sample.
* With powerup = 0 and clk_held = 0 the clock is held low, so that the transient fallback of a
* phase 2 operating point sees no clock edge either.
Vclk clk_source 0 pulse({clk_held*vdd} {vdd*(1-(1-clk_held)*(1-powerup))} 1u 10n 10n {duty*10u-10n} 10u)
Rclk clk_source clk 1k
Cclk clk 0 1p

* FLIP through 1 kOhm, from the bench or from the sequencer
.if (sequencer == 0)

* bench FLIP, ramped with the supplies
* It starts high (set state, loop straight) with flip_start = 1 and toggles with 10 ns edges
* at t_flip1, t_flip2 and t_flip3.
Vflip flip_source 0 dc {vdd*flip_start} pwl(0 {vdd*flip_start*(1-powerup)} 5u {vdd*flip_start}
+ {t_flip1} {vdd*flip_start} {t_flip1+10n} {vdd*(1-flip_start)}
+ {t_flip2} {vdd*(1-flip_start)} {t_flip2+10n} {vdd*flip_start}
+ {t_flip3} {vdd*flip_start} {t_flip3+10n} {vdd*(1-flip_start)})

.else

* sequencer RTL in Icarus, states of 2^4 periods, blank of 10, reset released at t_release
* CLK, rst_n and OVR enter at mid-supply; FLIP, VALID and DONE leave at VDD levels.
Vrst rst_n 0 dc 0 pwl(0 0 {t_release} 0 {t_release+10n} {vdd})
Arx [clk rst_n ovr_logic] [clk_d rst_d ovr_d] logic_in
Aseq [clk_d rst_d ovr_d] [flip_d valid_d done_d] flip_seq
Atx [flip_d valid_d done_d] [flip_source valid_source done_source] logic_out
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model flip_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/flip_seq_cosim.vvp"]
Rvalid valid_source valid 1k
Cvalid valid 0 1p
Rdone done_source done 1k
Cdone done 0 1p

.endif
Rflip flip_source flip 1k
Cflip flip 0 1p

* OVR into its wiring and, through 1 kOhm and 1 pF like the other logic lines, a level
* shifter, which the sequencer's bridge stands for when it runs. Taken straight from the pin
* with its 0.2 pF, the comparator's falling edge stopped the over-range case at tt ("timestep
* too small", cause unrecorded). Later stops of that case, with this load, were Newton
* iterations running away at 50 ns steps; its bench now holds the step to 20 ns.
Covr ovr 0 0.2p
Rovr ovr ovr_logic 1k
Covr_logic ovr_logic 0 1p

* pulse supply from the board: 0.2 Ohm and 5 nH into a 4.7 uF reservoir
Vsr_supply vsr_supply 0 dc {vdd} pwl(0 {vdd*(1-powerup)} 5u {vdd})
Rsr_supply vsr_supply vsr_feed 0.2
Lsr_supply vsr_feed vsr 5n
Csr_reservoir vsr 0 4.7u

* set/reset strap through the series capacitor, the strap's far end on ground
Vsr_meas sro sro_cap 0
Csr sro_cap srp 1u

* bond pads and wiring at the bridge terminals
Cpad_p bridge_p 0 2p
Cpad_n bridge_n 0 2p

* bridge, strap and sense resistor; pads and wiring load each strap end
Nbridge exc 0 bridge_p bridge_n strp sense_p hext srp 0 amr
.model amr amr_bridge voff={bridge_offset} voff_ratio={bridge_ratio}
Rsense sense_p strn 250
Cstrp strp 0 {cstrap}
Cstrn strn 0 {cstrap}

* loop break between bridge and channel: series sources and shunt injections, idle unless altered
Vbreak_p inp bridge_p dc 0 ac 0
Vbreak_n inn bridge_n dc 0 ac 0
Ibreak_p 0 bridge_p dc 0 ac 0
Ibreak_n 0 bridge_n dc 0 ac 0

* bond wires on the supply and ground pins, 1 nH and 50 mOhm each, with bond = 1
* The die's capacitance to the board keeps its common mode defined between the wires.
.if (bond == 1)
Lbond_vdd vdd vdd_bond 1n
Rbond_vdd vdd_bond vdd_pin 50m
Lbond_vss 0 vss_bond 1n
Rbond_vss vss_bond vss_pin 50m
Lbond_vsr vsr vsr_bond 1n
Rbond_vsr vsr_bond vsr_pin 50m
Lbond_vssr 0 vssr_bond 1n
Rbond_vssr vssr_bond vssr_pin 50m
Cdie vss_pin 0 2p
.else
Vbond_vdd vdd vdd_pin 0
Vbond_vss 0 vss_pin 0
Vbond_vsr vsr vsr_pin 0
Vbond_vssr 0 vssr_pin 0
.endif

Xdut inp inn strp strn clk flip ovr sro vsr_pin vssr_pin vdd_pin vss_pin demflux

* Start a held-clock operating point near mid-supply and the bias in its running state: the
* loop has a very high DC gain, and without these hints two ss_cold mismatch samples found no
* operating point at all.
.nodeset v(xdut.xbias.vn)=0.93 v(xdut.xbias.vp)={vdd-1.2}
.nodeset v(xdut.vmid)={vdd/2} v(xdut.int_out)={vdd/2} v(xdut.amp_outp)={vdd/2} v(xdut.amp_outn)={vdd/2}
.nodeset v(strp)={vdd/2} v(strn)={vdd/2} v(xdut.xdrv.sum1)={vdd/2} v(xdut.xdrv.sum2)={vdd/2}
.nodeset v(xdut.xint.plus)={vdd/2} v(xdut.xint.minus)={vdd/2}

* Start the clock generator in the state that the held clock gives. With the drawn clock
* generator, the phase 2 operating point of loop_ac at tt failed in ngspice's transient fallback
* ("trouble with node clk") without this hint.
.nodeset v(xdut.ph1)={clk_held*vdd} v(xdut.ph1b)={(1-clk_held)*vdd} v(xdut.ph2)={(1-clk_held)*vdd} v(xdut.ph2b)={clk_held*vdd}

* Start the over-range comparator low, as it is with the loop at null. Its hysteresis makes it
* bistable, and without this hint the held operating point of loop_ac at ff, -40 C, 3.6 V, bcs
* failed in gmin and source stepping.
.nodeset v(ovr)=0 v(xdut.xovr.ovrb)={vdd}
