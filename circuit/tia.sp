.subckt tia INP INN OUTP OUTN VCM IB VDD VSS FBP FBN CMO CMI

xamp INP INN OUTP OUTN VCM IB VDD VSS CMO CMI ota

* feedback
xrfp FBP INP VSS rppd w=2u l=19.8u  $ 2.6 kohm
xrfn FBN INN VSS rppd w=2u l=19.8u  $ 2.6 kohm
xcfp FBP INP cap_cmim w=45.2u l=45.2u  $ 3.06 pF, 20 MHz pole with 2.6 kohm
xcfn FBN INN cap_cmim w=45.2u l=45.2u  $ 3.06 pF, 20 MHz pole with 2.6 kohm

* lo-rate shunt
xcin INP INN cap_cmim w=57.7u l=57.7u  $ 5 pF, 73 ohm differential at 433.92 MHz

.ends tia
