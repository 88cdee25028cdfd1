Flip sequencer RTL in d_cosim at VDD levels

.param vdd=3.3

* Supply, chopper clock, reset released at 100 us, and an over-range in the third state
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5u 10n 10n 4.99u 10u)
vrst rst_n 0 pwl(0 0 100u 0 100.01u {vdd})
vovr ovr 0 pwl(0 0 500u 0 500.01u {vdd} 530u {vdd} 530.01u 0)

* Logic inputs at mid-supply
.model to_logic adc_bridge in_low=1.65 in_high=1.65
ainputs [clk rst_n ovr] [clk_d rst_d ovr_d] to_logic

* The sequencer, with the image named from the project's root
.model sequencer d_cosim simulation="ivlng" sim_args=["build/cosim/flip_seq_cosim.vvp"]
aseq [clk_d rst_d ovr_d] [flip_d valid_d done_d] sequencer

* Outputs at 0 and VDD, each through 1 kOhm into 1 pF
.model to_vdd dac_bridge out_low=0 out_high={vdd}
aoutputs [flip_d valid_d done_d] [flip_o valid_o done_o] to_vdd
rflip flip_o flip 1k
cflip flip 0 1p
rvalid valid_o valid 1k
cvalid valid 0 1p
rdone done_o done 1k
cdone done 0 1p

.control
set num_threads=1
tran 20n 700u
let half = 1.65
meas tran flip_set1 when v(flip)=half rise=1
meas tran flip_reset1 when v(flip)=half fall=1
meas tran flip_set2 when v(flip)=half rise=2
meas tran flip_reset2 when v(flip)=half fall=2
meas tran flip_set3 when v(flip)=half rise=3
meas tran valid_rise1 when v(valid)=half rise=1
meas tran done_rise1 when v(done)=half rise=1
meas tran done_fall1 when v(done)=half fall=1
echo "edges = $&flip_set1 $&flip_reset1 $&flip_set2 $&flip_reset2 $&flip_set3"
echo "valid = $&valid_rise1"
echo "done = $&done_rise1 $&done_fall1"
.endc

.end
