* Strap driver transfer, distortion and quiescent current

.param cstrap=50p

* Supplies, the driver alone on VDRV
Vdrv VDRV 0 {vdd}
Vdiv VDIV 0 {vdd}
Vss VSS 0 0

* VMID from a decoupled divider like the loop filter's
XRD1 VDIV VMID VSS rppd w=1u l=210u
XRD2 VMID VSS VSS rppd w=1u l=210u
XCD1 VMID VSS cap_cmim w=75u l=75u
XCD2 VMID VSS cap_cmim w=75u l=75u

* Input from a low-impedance source about VMID
* The VCVS copies VMID without loading it, as the loop filter's op-amp output would.
Ecopy INC 0 VMID 0 1
Vsig INS INC dc 0 sin(0 0.1 1k 100u)
Rsrc INS IN 100

* Bias sink
Ib IB VSS 10u

* Sense ports tied to the outputs, as in the channel
XD IN VMID VMID OUTP OUTN OUTP OUTN IB VDRV VSS strap_driver

* Strap, sense resistor and pad capacitance
Vmeas OUTP LA 0
Rload LA LB 260
Lstrap LB OUTN 20n
Cpadp OUTP VSS {cstrap}
Cpadn OUTN VSS {cstrap}

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* sweep IN over VMID +-0.7 V
dc Vsig -0.7 0.7 0.01
let x = v(INS) - v(INC)
let iout = i(Vmeas)
let vmid = v(VMID)
let gate1 = v(xd.sum1)
let gate2 = v(xd.sum2)
let vcm = (v(OUTP) + v(OUTN)) / 2
wrdata sweep.txt x iout vmid gate1 gate2 vcm

* set the sine for 1 mA peak from the small-signal slope
let n = length(iout)
let mid = (n - 1) / 2
let gm = (iout[mid+1] - iout[mid-1]) / (x[mid+1] - x[mid-1])
let amp = 1e-3 / gm
alter @Vsig[sin] = [ 0 $&amp 1k 100u ]
tran 0.2u 4.1m 0 0.5u

* quiescent current before the sine starts
meas tran idrv avg i(Vdrv) from=60u to=100u
let iq_ma = -idrv * 1e3
echo "iq_ma = $&iq_ma"

* load current for the harmonics
let iout = i(Vmeas)
wrdata tone.txt iout
.endc
.end
