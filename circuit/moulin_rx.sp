.include bias.sp
.include lnta.sp
.include clock_rx.sp
.include lo_core.sp
.include ota.sp
.include tia.sp
.include combiner.sp

.subckt moulin_rx RFIN CLKP CLKN IOUTP IOUTN QOUTP QOUTN IBIAS CLKREF RSTN EN READY VDD VSS

* analog blocks, in fixed order for mismatch draws
* Loop ports are tied here: feedback to the outputs, CMFB output to its control node.
xbias IBIAS VCM3 VCM6 VBL IBO0 IBO1 IBO2 IBO3 IBO4 IBO5 VDD VSS bias
xlnta RFIN AP AN BP BN CP CN VBL VDD VSS lnta
xclock CLKP CLKN CKP CKN VDD VSS clock_rx
xcore CKP CKN PRESET AP AN BP BN CP CN IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 RING OVERLAP VDD VSS lo_core
xtia0 IN0 IN4 T0P T0N VCM3 IBO0 VDD VSS T0P T0N TIA0_CM TIA0_CM tia
xtia1 IN1 IN5 T1P T1N VCM3 IBO1 VDD VSS T1P T1N TIA1_CM TIA1_CM tia
xtia2 IN2 IN6 T2P T2N VCM3 IBO2 VDD VSS T2P T2N TIA2_CM TIA2_CM tia
xtia3 IN3 IN7 T3P T3N VCM3 IBO3 VDD VSS T3P T3N TIA3_CM TIA3_CM tia
xcomb T0P T0N T1P T1N T2P T2N T3P T3N IOUTP IOUTN QOUTP QOUTN VCM6 IBO4 IBO5 VDD VSS
+ IOUTP IOUTN ICM ICM QOUTP QOUTN QCM QCM combiner

* rx_ctrl, simulated in Icarus
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* an unknown PRESET reads high, the safe state
.model ctrl_preset dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=100p t_fall=100p
.model ctrl_ready dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
.model ctrl_logic d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/rtl/rx_ctrl.vvp"]
actrl_in [CLKREF RSTN EN RING OVERLAP] [clkref_d rstn_d en_d ring_d overlap_d] ctrl_in
actrl [clkref_d rstn_d en_d ring_d overlap_d] [preset_d ready_d] ctrl_logic
actrl_preset [preset_d] [PRESET_L] ctrl_preset
actrl_ready [ready_d] [READY] ctrl_ready

* preset driver, as the logic's output cell
* RSTN low asserts PRESET here as well, as the logic's asynchronous reset does. The co-simulated
* logic reads 0 at the dc operating point, so without this the ring has no defined dc state.
xpre1_n PRESET_B PRESET_L VSS VSS sg13_lv_nmos w=1u l=0.13u
xpre1_p PRESET_B PRESET_L VDD VDD sg13_lv_pmos w=2u l=0.13u
xpre2_n PRESET PRESET_B pre_s VSS sg13_lv_nmos w=2u l=0.13u
xpre2_r pre_s RSTN VSS VSS sg13_lv_nmos w=2u l=0.13u
xpre2_p PRESET PRESET_B VDD VDD sg13_lv_pmos w=2u l=0.13u
xpre2_q PRESET RSTN VDD VDD sg13_lv_pmos w=2u l=0.13u

* clock park while RSTN is low
* Without a clock the receiver's stages rest at their trip points, and at the ss corners the bus
* then rests with clk and clkb both low, where the ring has no defined dc state. The pulls move
* ckp low and ckn high, so the bus rests at clk high and clkb low, and let go when RSTN rises.
* The idle device on each net keeps the two loads alike.
xrst_n RST RSTN VSS VSS sg13_lv_nmos w=1u l=0.13u
xrst_p RST RSTN VDD VDD sg13_lv_pmos w=2u l=0.13u
xparkp CKP RST VSS VSS sg13_lv_nmos w=1u l=0.13u  $ outpulls the self-biased third stage by about 0.2 v
xparkpd CKP VDD VDD VDD sg13_lv_pmos w=2u l=0.13u  $ idle
xparkn CKN RSTN VDD VDD sg13_lv_pmos w=2u l=0.13u  $ same pull on the other side
xparknd CKN VSS VSS VSS sg13_lv_nmos w=1u l=0.13u  $ idle

.ends moulin_rx
