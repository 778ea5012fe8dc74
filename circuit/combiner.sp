.subckt combiner T0P T0N T1P T1N T2P T2N T3P T3N IOUTP IOUTN QOUTP QOUTN VCM IB0 IB1 VDD VSS
+ IFBP IFBN ICMO ICMI QFBP QFBN QCMO QCMI

* Every input and feedback resistor is a series string of the same 500 ohm rppd unit. The
* units are 1.5 um wide because the parasitic capacitance of a 7-unit string delays the
* weight-5 inputs against the weight-7 ones (0.15 degree at 13.56 MHz with 2 um units).

* t0p to sip, weight 7
xrit0p_1 T0P it0p_1 VSS rppd w=1.5u l=2.62u  $ r_u
xrit0p_2 it0p_1 it0p_2 VSS rppd w=1.5u l=2.62u  $ r_u
xrit0p_3 it0p_2 it0p_3 VSS rppd w=1.5u l=2.62u  $ r_u
xrit0p_4 it0p_3 it0p_4 VSS rppd w=1.5u l=2.62u  $ r_u
xrit0p_5 it0p_4 SIP VSS rppd w=1.5u l=2.62u  $ r_u

* t1p to sip, weight 5
xrit1p_1 T1P it1p_1 VSS rppd w=1.5u l=2.62u  $ r_u
xrit1p_2 it1p_1 it1p_2 VSS rppd w=1.5u l=2.62u  $ r_u
xrit1p_3 it1p_2 it1p_3 VSS rppd w=1.5u l=2.62u  $ r_u
xrit1p_4 it1p_3 it1p_4 VSS rppd w=1.5u l=2.62u  $ r_u
xrit1p_5 it1p_4 it1p_5 VSS rppd w=1.5u l=2.62u  $ r_u
xrit1p_6 it1p_5 it1p_6 VSS rppd w=1.5u l=2.62u  $ r_u
xrit1p_7 it1p_6 SIP VSS rppd w=1.5u l=2.62u  $ r_u

* t3n to sip, weight 5
xrit3n_1 T3N it3n_1 VSS rppd w=1.5u l=2.62u  $ r_u
xrit3n_2 it3n_1 it3n_2 VSS rppd w=1.5u l=2.62u  $ r_u
xrit3n_3 it3n_2 it3n_3 VSS rppd w=1.5u l=2.62u  $ r_u
xrit3n_4 it3n_3 it3n_4 VSS rppd w=1.5u l=2.62u  $ r_u
xrit3n_5 it3n_4 it3n_5 VSS rppd w=1.5u l=2.62u  $ r_u
xrit3n_6 it3n_5 it3n_6 VSS rppd w=1.5u l=2.62u  $ r_u
xrit3n_7 it3n_6 SIP VSS rppd w=1.5u l=2.62u  $ r_u

* sip feedback
xrifbp_1 IFBP ifbp_1 VSS rppd w=1.5u l=2.62u  $ r_u
xrifbp_2 ifbp_1 ifbp_2 VSS rppd w=1.5u l=2.62u  $ r_u
xrifbp_3 ifbp_2 ifbp_3 VSS rppd w=1.5u l=2.62u  $ r_u
xrifbp_4 ifbp_3 ifbp_4 VSS rppd w=1.5u l=2.62u  $ r_u
xrifbp_5 ifbp_4 SIP VSS rppd w=1.5u l=2.62u  $ r_u
xcifbp IFBP SIP cap_cmim w=28.3u l=28.3u  $ 1.2 pF, cancels the summing-node pole

* t0n to sin, weight 7
xrit0n_1 T0N it0n_1 VSS rppd w=1.5u l=2.62u  $ r_u
xrit0n_2 it0n_1 it0n_2 VSS rppd w=1.5u l=2.62u  $ r_u
xrit0n_3 it0n_2 it0n_3 VSS rppd w=1.5u l=2.62u  $ r_u
xrit0n_4 it0n_3 it0n_4 VSS rppd w=1.5u l=2.62u  $ r_u
xrit0n_5 it0n_4 SIN VSS rppd w=1.5u l=2.62u  $ r_u

* t1n to sin, weight 5
xrit1n_1 T1N it1n_1 VSS rppd w=1.5u l=2.62u  $ r_u
xrit1n_2 it1n_1 it1n_2 VSS rppd w=1.5u l=2.62u  $ r_u
xrit1n_3 it1n_2 it1n_3 VSS rppd w=1.5u l=2.62u  $ r_u
xrit1n_4 it1n_3 it1n_4 VSS rppd w=1.5u l=2.62u  $ r_u
xrit1n_5 it1n_4 it1n_5 VSS rppd w=1.5u l=2.62u  $ r_u
xrit1n_6 it1n_5 it1n_6 VSS rppd w=1.5u l=2.62u  $ r_u
xrit1n_7 it1n_6 SIN VSS rppd w=1.5u l=2.62u  $ r_u

* t3p to sin, weight 5
xrit3p_1 T3P it3p_1 VSS rppd w=1.5u l=2.62u  $ r_u
xrit3p_2 it3p_1 it3p_2 VSS rppd w=1.5u l=2.62u  $ r_u
xrit3p_3 it3p_2 it3p_3 VSS rppd w=1.5u l=2.62u  $ r_u
xrit3p_4 it3p_3 it3p_4 VSS rppd w=1.5u l=2.62u  $ r_u
xrit3p_5 it3p_4 it3p_5 VSS rppd w=1.5u l=2.62u  $ r_u
xrit3p_6 it3p_5 it3p_6 VSS rppd w=1.5u l=2.62u  $ r_u
xrit3p_7 it3p_6 SIN VSS rppd w=1.5u l=2.62u  $ r_u

* sin feedback
xrifbn_1 IFBN ifbn_1 VSS rppd w=1.5u l=2.62u  $ r_u
xrifbn_2 ifbn_1 ifbn_2 VSS rppd w=1.5u l=2.62u  $ r_u
xrifbn_3 ifbn_2 ifbn_3 VSS rppd w=1.5u l=2.62u  $ r_u
xrifbn_4 ifbn_3 ifbn_4 VSS rppd w=1.5u l=2.62u  $ r_u
xrifbn_5 ifbn_4 SIN VSS rppd w=1.5u l=2.62u  $ r_u
xcifbn IFBN SIN cap_cmim w=28.3u l=28.3u  $ 1.2 pF, cancels the summing-node pole

* i summing amplifier
xcis SIP SIN cap_cmim w=32.7u l=32.7u  $ 1.6 pF, loop crossing near that of the tia
xsumi SIP SIN IOUTP IOUTN VCM IB0 VDD VSS ICMO ICMI ota

* t2p to sqp, weight 7
xrqt2p_1 T2P qt2p_1 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt2p_2 qt2p_1 qt2p_2 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt2p_3 qt2p_2 qt2p_3 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt2p_4 qt2p_3 qt2p_4 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt2p_5 qt2p_4 SQP VSS rppd w=1.5u l=2.62u  $ r_u

* t1p to sqp, weight 5
xrqt1p_1 T1P qt1p_1 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt1p_2 qt1p_1 qt1p_2 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt1p_3 qt1p_2 qt1p_3 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt1p_4 qt1p_3 qt1p_4 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt1p_5 qt1p_4 qt1p_5 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt1p_6 qt1p_5 qt1p_6 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt1p_7 qt1p_6 SQP VSS rppd w=1.5u l=2.62u  $ r_u

* t3p to sqp, weight 5
xrqt3p_1 T3P qt3p_1 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt3p_2 qt3p_1 qt3p_2 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt3p_3 qt3p_2 qt3p_3 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt3p_4 qt3p_3 qt3p_4 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt3p_5 qt3p_4 qt3p_5 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt3p_6 qt3p_5 qt3p_6 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt3p_7 qt3p_6 SQP VSS rppd w=1.5u l=2.62u  $ r_u

* sqp feedback
xrqfbp_1 QFBP qfbp_1 VSS rppd w=1.5u l=2.62u  $ r_u
xrqfbp_2 qfbp_1 qfbp_2 VSS rppd w=1.5u l=2.62u  $ r_u
xrqfbp_3 qfbp_2 qfbp_3 VSS rppd w=1.5u l=2.62u  $ r_u
xrqfbp_4 qfbp_3 qfbp_4 VSS rppd w=1.5u l=2.62u  $ r_u
xrqfbp_5 qfbp_4 SQP VSS rppd w=1.5u l=2.62u  $ r_u
xcqfbp QFBP SQP cap_cmim w=28.3u l=28.3u  $ 1.2 pF, cancels the summing-node pole

* t2n to sqn, weight 7
xrqt2n_1 T2N qt2n_1 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt2n_2 qt2n_1 qt2n_2 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt2n_3 qt2n_2 qt2n_3 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt2n_4 qt2n_3 qt2n_4 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt2n_5 qt2n_4 SQN VSS rppd w=1.5u l=2.62u  $ r_u

* t1n to sqn, weight 5
xrqt1n_1 T1N qt1n_1 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt1n_2 qt1n_1 qt1n_2 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt1n_3 qt1n_2 qt1n_3 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt1n_4 qt1n_3 qt1n_4 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt1n_5 qt1n_4 qt1n_5 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt1n_6 qt1n_5 qt1n_6 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt1n_7 qt1n_6 SQN VSS rppd w=1.5u l=2.62u  $ r_u

* t3n to sqn, weight 5
xrqt3n_1 T3N qt3n_1 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt3n_2 qt3n_1 qt3n_2 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt3n_3 qt3n_2 qt3n_3 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt3n_4 qt3n_3 qt3n_4 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt3n_5 qt3n_4 qt3n_5 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt3n_6 qt3n_5 qt3n_6 VSS rppd w=1.5u l=2.62u  $ r_u
xrqt3n_7 qt3n_6 SQN VSS rppd w=1.5u l=2.62u  $ r_u

* sqn feedback
xrqfbn_1 QFBN qfbn_1 VSS rppd w=1.5u l=2.62u  $ r_u
xrqfbn_2 qfbn_1 qfbn_2 VSS rppd w=1.5u l=2.62u  $ r_u
xrqfbn_3 qfbn_2 qfbn_3 VSS rppd w=1.5u l=2.62u  $ r_u
xrqfbn_4 qfbn_3 qfbn_4 VSS rppd w=1.5u l=2.62u  $ r_u
xrqfbn_5 qfbn_4 SQN VSS rppd w=1.5u l=2.62u  $ r_u
xcqfbn QFBN SQN cap_cmim w=28.3u l=28.3u  $ 1.2 pF, cancels the summing-node pole

* q summing amplifier
xcqs SQP SQN cap_cmim w=32.7u l=32.7u  $ 1.6 pF, loop crossing near that of the tia
xsumq SQP SQN QOUTP QOUTN VCM IB1 VDD VSS QCMO QCMI ota

.ends combiner
