.subckt ota INP INN OUTP OUTN VCM IB VDD VSS CMO CMI

* bias
xpbias IB IB VDD VDD sg13_lv_pmos w=10u l=0.2u ng=1  $ 20 uA unit, near weak inversion for headroom

* input stage
xptail TAIL IB VDD VDD sg13_lv_pmos w=200u l=0.2u ng=20  $ 400 uA, 20 units
xpin1 X1 INP TAIL TAIL sg13_lv_pmos w=160u l=0.5u ng=16  $ long channel, wide for low vgs at 0.39 V input
xpin2 X2 INN TAIL TAIL sg13_lv_pmos w=160u l=0.5u ng=16  $ long channel, wide for low vgs at 0.39 V input

* Each load is split between the two first-stage outputs, so it is a diode for the common
* mode and a current source for the difference. The pull-down devices mirror it.
xnld1a X1 X1 VSS VSS sg13_lv_nmos w=9u l=0.2u ng=1  $ 110 uA, same length as the pull-down
xnld1b X1 X2 VSS VSS sg13_lv_nmos w=9u l=0.2u ng=1  $ 110 uA, same length as the pull-down
xnld2a X2 X2 VSS VSS sg13_lv_nmos w=9u l=0.2u ng=1  $ 110 uA, same length as the pull-down
xnld2b X2 X1 VSS VSS sg13_lv_nmos w=9u l=0.2u ng=1  $ 110 uA, same length as the pull-down

* The tia input follows its output through the feedback resistors, so with both outputs at
* the supply the input pair is cut off. These pull-ups keep the pull-downs conducting then.
xpstart1 X1 IB VDD VDD sg13_lv_pmos w=10u l=0.2u ng=1  $ 20 uA, one unit
xpstart2 X2 IB VDD VDD sg13_lv_pmos w=10u l=0.2u ng=1  $ 20 uA, one unit

* class-ab output
* The pull-up gates are driven from the first stage through a capacitor above about 0.5 MHz
* and take their dc level from the cmfb through the resistors below it.
xnout1 OUTN X1 VSS VSS sg13_lv_nmos w=70u l=0.2u ng=14  $ 3.9x the load, 0.6 to 0.75 mA
xnout2 OUTP X2 VSS VSS sg13_lv_nmos w=70u l=0.2u ng=14  $ 3.9x the load, 0.6 to 0.75 mA
xpout1 OUTN PG1 VDD VDD sg13_lv_pmos w=320u l=0.2u ng=32  $ 16x the cmfb diode
xpout2 OUTP PG2 VDD VDD sg13_lv_pmos w=320u l=0.2u ng=32  $ 16x the cmfb diode
xcac1 X1 PG1 cap_cmim w=26u l=26u  $ 1 pF, well above the pull-up gate capacitance
xcac2 X2 PG2 cap_cmim w=26u l=26u  $ 1 pF, well above the pull-up gate capacitance
xrac1 CMI PG1 VSS rhigh w=0.5u l=70u  $ 200 kohm
xrac2 CMI PG2 VSS rhigh w=0.5u l=70u  $ 200 kohm

* miller compensation
xcc1 X1 Z1 cap_cmim w=12.9u l=12.9u  $ 0.25 pF, sets the loop crossing near 150 MHz
xcc2 X2 Z2 cap_cmim w=12.9u l=12.9u  $ 0.25 pF, sets the loop crossing near 150 MHz
xrz1 Z1 OUTN VSS rppd w=1u l=0.6u  $ 220 ohm nulling resistor
xrz2 Z2 OUTP VSS rppd w=1u l=0.6u  $ 220 ohm nulling resistor

* common-mode sense
xrs1 OUTP CMS VSS rppd w=0.5u l=38u  $ 20 kohm, light load on the output
xrs2 OUTN CMS VSS rppd w=0.5u l=38u  $ 20 kohm, light load on the output
xcs1 OUTP CMS cap_cmim w=10u l=10u  $ 0.15 pF feed-forward
xcs2 OUTN CMS cap_cmim w=10u l=10u  $ 0.15 pF feed-forward

* cmfb amplifier
* The pair must take a common mode of 0.63 V at 1.26 V and 0.57 V at 1.14 V, so it runs in
* deep weak inversion. The cross-coupled devices raise its load about three times, because
* the common-mode loop gain is otherwise only the output current over 2nUT.
xpctail CTAIL IB VDD VDD sg13_lv_pmos w=40u l=0.2u ng=4  $ 80 uA, 4 units
xpcm1 CMN CMS CTAIL CTAIL sg13_lv_pmos w=80u l=0.2u ng=8  $ low vgs at 0.6 V
xpcm2 CDUMP VCM CTAIL CTAIL sg13_lv_pmos w=80u l=0.2u ng=8  $ low vgs at 0.6 V
xncmn CMN CMN VSS VSS sg13_lv_nmos w=12u l=1u ng=3  $ diode, 3/5 of the pair current
xncdump CDUMP CDUMP VSS VSS sg13_lv_nmos w=12u l=1u ng=3  $ diode, 3/5 of the pair current
xncx1 CMN CDUMP VSS VSS sg13_lv_nmos w=8u l=1u ng=2  $ 2/3 of the diode, load gain of 3
xncx2 CDUMP CMN VSS VSS sg13_lv_nmos w=8u l=1u ng=2  $ 2/3 of the diode, load gain of 3
xncm CMO CMN VSS VSS sg13_lv_nmos w=20u l=1u ng=5  $ 5/3 of the diode, about 40 uA
xpcmo CMO CMO VDD VDD sg13_lv_pmos w=20u l=0.2u ng=2  $ diode, 2 units

.ends ota
