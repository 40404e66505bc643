* ============================================================================
* core.spice  --  chopper, transconductor, commutator and CM feedback
* ============================================================================
* The common-mode loop and both booster loops leave the core as port pairs
* (CMFB to CMC, BOOSTN to GATEN, BOOSTP to GATEP) that readout joins, so that
* each loop can be opened on the extracted core.

.subckt core VDD VSS TL TR SNS REF IP IN VCM IBGM IBCM CMFB CMC BOOSTN GATEN BOOSTP GATEP
xchopper    VDD VSS TL   TR   INP  INN  SNS                                   chopper
xgm         VDD VSS INP  INN  OUTP OUTN CMC  IBGM BOOSTN GATEN BOOSTP GATEP vbcp gm_fc
xcommutator VDD VSS OUTP OUTN IP   IN   REF                                   commutator
xcmfb       VDD VSS IP   IN   VCM  CMFB IBCM vbcp                             cmfb
.ends core
