* ============================================================================
* readout.spice  --  Thorel readout top level
* ============================================================================
* TL and TR are Kelvin test pins, so that a finished part can be trimmed from
* its pins.

.subckt readout VDD VSS IBIAS XL XR TL TR DRV SNS REF CMPCLK BS TDL0 TDL1 TDL2 TDL3 TDL4 TDL5 TDL6 TDL7 TDR0 TDR1 TDR2 TDR3 TDR4 TDR5 TDR6 TDR7 TS1_0 TS1_1 TS1_2 TS1_3 TS1_4 TS1_5 TS1_6 TS1_7 TS2_0 TS2_1 TS2_2 TS2_3 TS2_4 TS2_5 TS2_6 TS2_7 TS3_0 TS3_1 TS3_2 TS3_3 TS3_4 TS3_5 TS3_6 TS3_7
+ KL0 KL1 KL2 KL3 KL4 KL5 KL6 KR0 KR1 KR2 KR3 KR4 KR5 KR6
+ body1=1 body2=1

* ---- Bias ----
xbias   VDD VSS IBIAS VCM VPS VPC IBGM IBCM  bias

* ---- Drive sources ----
xdrvl   VDD VSS VPS VPC XL VSS DRV TDL0 TDL1 TDL2 TDL3 TDL4 TDL5 TDL6 TDL7  isrc_drive
xdrvr   VDD VSS VPS VPC XR VSS DRV TDR0 TDR1 TDR2 TDR3 TDR4 TDR5 TDR6 TDR7  isrc_drive

* ---- Sense sources, A when SNS is high ----
xsns1   VDD VSS VPS VPC XL FL SNS TS1_0 TS1_1 TS1_2 TS1_3 TS1_4 TS1_5 TS1_6 TS1_7  isrc_sense
xsns2   VDD VSS VPS VPC XL XR SNS TS2_0 TS2_1 TS2_2 TS2_3 TS2_4 TS2_5 TS2_6 TS2_7  isrc_sense
xsns3   VDD VSS VPS VPC FR XR SNS TS3_0 TS3_1 TS3_2 TS3_3 TS3_4 TS3_5 TS3_6 TS3_7  isrc_sense

* ---- Baseline cancellation, sensed at the chosen taps ----
xpoly   FL TL XL FR TR XR VSS KL0 KL1 KL2 KL3 KL4 KL5 KL6 KR0 KR1 KR2 KR3 KR4 KR5 KR6
+       poly_res  body1={body1} body2={body2}

* ---- Modulator ----
xcore   VDD VSS TL TR SNS REF IP IN VCM IBGM IBCM CMC CMC GATEN GATEN GATEP GATEP  core
xcint   IP IN VSS  cint
xcmp    VDD VSS IP IN CMPCLK BS  comparator

* ---- Pad loads ----
* The blocks are drawn and extracted, and the routes that would join them at
* this level are not drawn. What stays is the transducer pads' estimate.
cwxl    XL   VSS  200f    $ pad, ESD and route to the wire
cwxr    XR   VSS  200f    $ as cwxl
.ends readout
