Demflux opamp_stab: op-amp and strap driver loops in place

* supply and common mode
Vsup VDD 0 {vdd}
Vss VSS 0 0
Vcm CM 0 {vdd/2}

* held chopper phase, straight
Vph1 PH1 0 {vdd}
Vph1b PH1B 0 0
Vph2 PH2 0 0
Vph2b PH2B 0 {vdd}

* Every loop has a series probe Vp (load side first) and a shunt probe Ii into the
* driver side. The first .ac excites every Vp, the second every Ii (Middlebrook).
* The bridge amplifier loops are broken at both op-amp outputs together, with equal
* signs for common mode and opposite signs for differential mode.

* Each loop filter drives the strap driver and its load, its next stage.
* Each copy closes its outer loop at DC only (pole near 1e-10 Hz) so that the
* integrator settles at VMID instead of a rail.

* differential-mode loop of the bridge amplifier op-amps
Ib1_dm IB1_DM VSS 10u
Ib2_dm IB2_DM VSS 10u
Ib3_dm IB3_DM VSS 10u
Ep_dm SP_DM CM SV_DM 0 0.5
En_dm SN_DM CM SV_DM 0 -0.5
Rsp_dm SP_DM INP_DM 500
Rsn_dm SN_DM INN_DM 500
XA_dm INP_DM FBP_DM DRVA_DM IB1_DM VDD VSS opamp_loaded
XB_dm INN_DM FBN_DM DRVB_DM IB2_DM VDD VSS opamp_loaded
VpA_dm OUTP_DM DRVA_DM dc 0 ac 1
VpB_dm OUTN_DM DRVB_DM dc 0 ac 1 180
IiA_dm 0 DRVA_DM dc 0 ac 0
IiB_dm 0 DRVB_DM dc 0 ac 0 180
XFB_dm OUTP_DM OUTN_DM FBP_DM FBN_DM VSS bridge_fb
Cw1_dm FBP_DM VSS 20f
Cw2_dm FBN_DM VSS 20f
Cw3_dm OUTP_DM VSS 30f
Cw4_dm OUTN_DM VSS 30f
Xchop_dm OUTP_DM OUTN_DM LFP_DM LFN_DM PH1 PH1B PH2 PH2B VDD VSS chopper
Xlf_dm LFP_DM LFN_DM LFOUT_DM VMID_DM IB3_DM VDD VSS loop_filter
Ib4_dm IB4_DM VSS 10u
Xdrv_dm LFOUT_DM VMID_DM VMID_DM STRP_DM STRN_DM STRP_DM STRN_DM IB4_DM VDD VSS strap_driver
Rstrap_dm STRP_DM STRM_DM 260
Lstrap_dm STRM_DM STRN_DM 20n
Cstrp_dm STRP_DM VSS {cstrap}
Cstrn_dm STRN_DM VSS {cstrap}
Rs1_dm LFOUT_DM SF_DM 1G
Cs1_dm SF_DM 0 1
Rs2_dm VMID_DM SM_DM 1G
Cs2_dm SM_DM 0 1
Es_dm SV_DM 0 SF_DM SM_DM -1

* common-mode loop of the bridge amplifier op-amps
Ib1_cm IB1_CM VSS 10u
Ib2_cm IB2_CM VSS 10u
Ib3_cm IB3_CM VSS 10u
Ep_cm SP_CM CM SV_CM 0 0.5
En_cm SN_CM CM SV_CM 0 -0.5
Rsp_cm SP_CM INP_CM 500
Rsn_cm SN_CM INN_CM 500
XA_cm INP_CM FBP_CM DRVA_CM IB1_CM VDD VSS opamp_loaded
XB_cm INN_CM FBN_CM DRVB_CM IB2_CM VDD VSS opamp_loaded
VpA_cm OUTP_CM DRVA_CM dc 0 ac 1
VpB_cm OUTN_CM DRVB_CM dc 0 ac 1
IiA_cm 0 DRVA_CM dc 0 ac 0
IiB_cm 0 DRVB_CM dc 0 ac 0
XFB_cm OUTP_CM OUTN_CM FBP_CM FBN_CM VSS bridge_fb
Cw1_cm FBP_CM VSS 20f
Cw2_cm FBN_CM VSS 20f
Cw3_cm OUTP_CM VSS 30f
Cw4_cm OUTN_CM VSS 30f
Xchop_cm OUTP_CM OUTN_CM LFP_CM LFN_CM PH1 PH1B PH2 PH2B VDD VSS chopper
Xlf_cm LFP_CM LFN_CM LFOUT_CM VMID_CM IB3_CM VDD VSS loop_filter
Ib4_cm IB4_CM VSS 10u
Xdrv_cm LFOUT_CM VMID_CM VMID_CM STRP_CM STRN_CM STRP_CM STRN_CM IB4_CM VDD VSS strap_driver
Rstrap_cm STRP_CM STRM_CM 260
Lstrap_cm STRM_CM STRN_CM 20n
Cstrp_cm STRP_CM VSS {cstrap}
Cstrn_cm STRN_CM VSS {cstrap}
Rs1_cm LFOUT_CM SF_CM 1G
Cs1_cm SF_CM 0 1
Rs2_cm VMID_CM SM_CM 1G
Cs2_cm SM_CM 0 1
Es_cm SV_CM 0 SF_CM SM_CM -1

* integrator op-amp loop, fed by the bridge amplifier through the held chopper
Ib1_int IB1_INT VSS 10u
Ib2_int IB2_INT VSS 10u
Ib3_int IB3_INT VSS 10u
Ep_int SP_INT CM SV_INT 0 0.5
En_int SN_INT CM SV_INT 0 -0.5
Rsp_int SP_INT INP_INT 500
Rsn_int SN_INT INN_INT 500
Xamp_int INP_INT INN_INT OUTP_INT OUTN_INT IB1_INT IB2_INT VDD VSS bridge_amp
Xchop_int OUTP_INT OUTN_INT LFP_INT LFN_INT PH1 PH1B PH2 PH2B VDD VSS chopper
XOP_int PLUS_INT MINUS_INT DRV_INT IB3_INT VDD VSS opamp_loaded
Vp_int LFOUT_INT DRV_INT dc 0 ac 1
Ii_int 0 DRV_INT dc 0 ac 0
XNET_int LFP_INT LFN_INT PLUS_INT MINUS_INT LFOUT_INT VMID_INT VDD VSS loop_network
Cw1_int PLUS_INT VSS 20f
Cw2_int MINUS_INT VSS 20f
Cw3_int LFOUT_INT VSS 30f
Cw4_int VMID_INT VSS 40f
Ib4_int IB4_INT VSS 10u
Xdrv_int LFOUT_INT VMID_INT VMID_INT STRP_INT STRN_INT STRP_INT STRN_INT IB4_INT VDD VSS strap_driver
Rstrap_int STRP_INT STRM_INT 260
Lstrap_int STRM_INT STRN_INT 20n
Cstrp_int STRP_INT VSS {cstrap}
Cstrn_int STRN_INT VSS {cstrap}
Rs1_int LFOUT_INT SF_INT 1G
Cs1_int SF_INT 0 1
Rs2_int VMID_INT SM_INT 1G
Cs2_int SM_INT 0 1
Es_int SV_INT 0 SF_INT SM_INT -1

* strap driver: differential and common-mode loops, both broken at the sense ports
.param cstrap=10p
* Supplies and bias
Vdiv VDIV 0 {vdd}
Ib IB VSS 10u

* VMID from a decoupled divider
XRD1 VDIV VMID VSS rppd w=1u l=210u
XRD2 VMID VSS VSS rppd w=1u l=210u
XCD1 VMID VSS cap_cmim w=75u l=75u
XCD2 VMID VSS cap_cmim w=75u l=75u

* Input held at VMID through the loop filter's output impedance
Ecopy INC 0 VMID 0 1
Rsrc INC IN 100

XD IN VMID VMID OUTP OUTN SENSEP SENSEN IB VDD VSS strap_driver

* Double-injection probes between each output and its sense port, sense side first.
* Equal signs excite the common-mode loop and opposite signs the differential loop.
Vzp SENSEP OUTP dc 0 ac 0
Vzn SENSEN OUTN dc 0 ac 0
Izp 0 OUTP dc 0 ac 0
Izn 0 OUTN dc 0 ac 0

* Strap, sense resistor and pad capacitance
Rload OUTP LB 260
Lstrap LB OUTN 20n
Cpadp OUTP VSS {cstrap}
Cpadn OUTN VSS {cstrap}

.include ip/bridge_amp.spice
.include ip/loop_filter.spice

.control
set wr_singlescale
set wr_vecnames
op
let dc_dm = v(lfout_dm) - v(vmid_dm)
let dc_cm = v(lfout_cm) - v(vmid_cm)
let dc_int = v(lfout_int) - v(vmid_int)
echo "Integrator outputs from VMID (V): $&dc_dm $&dc_cm $&dc_int"

* series injection: op-amp loops and the driver's differential loop
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzn[acphase] = 180
ac dec 40 100 1g
let vout = v(drva_dm)
let vin = v(outp_dm)
wrdata loop_dm_v.txt vout vin
let vout = v(drva_cm)
let vin = v(outp_cm)
wrdata loop_cm_v.txt vout vin
let vout = v(drv_int)
let vin = v(lfout_int)
wrdata loop_int_v.txt vout vin
let vout = v(outp) - v(outn)
let vin = v(sensep) - v(sensen)
wrdata loop_drvdm_v.txt vout vin

* shunt injection into the amplifier side
alter @vpa_dm[acmag] = 0
alter @vpb_dm[acmag] = 0
alter @vpa_cm[acmag] = 0
alter @vpb_cm[acmag] = 0
alter @vp_int[acmag] = 0
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @iia_dm[acmag] = 1
alter @iib_dm[acmag] = 1
alter @iia_cm[acmag] = 1
alter @iib_cm[acmag] = 1
alter @ii_int[acmag] = 1
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 180
ac dec 40 100 1g
let ifwd = -i(vpa_dm)
wrdata loop_dm_i.txt ifwd
let ifwd = -i(vpa_cm)
wrdata loop_cm_i.txt ifwd
let ifwd = -i(vp_int)
wrdata loop_int_i.txt ifwd
let ifwd = (i(vzn) - i(vzp)) / 2
wrdata loop_drvdm_i.txt ifwd

* the driver's common-mode loop alone
alter @iia_dm[acmag] = 0
alter @iib_dm[acmag] = 0
alter @iia_cm[acmag] = 0
alter @iib_cm[acmag] = 0
alter @ii_int[acmag] = 0
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzn[acphase] = 0
ac dec 40 100 1g
let vout = v(outp) + v(outn)
let vin = v(sensep) + v(sensen)
wrdata loop_drvcm_v.txt vout vin
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 0
ac dec 40 100 1g
let ifwd = -(i(vzp) + i(vzn)) / 2
wrdata loop_drvcm_i.txt ifwd
.endc
.end
