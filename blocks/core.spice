* ============================================================================
* core.spice  --  chopper, transconductor, commutator and CM feedback
* ============================================================================

.subckt core VDD VSS TL TR SNS REF IP IN VCM IBGM IBCM
xchopper    VDD VSS TL   TR   INP  INN  SNS             chopper
xgm         VDD VSS INP  INN  OUTP OUTN CMC  IBGM       gm_fc
xcommutator VDD VSS OUTP OUTN IP   IN   REF             commutator
xcmfb       VDD VSS IP   IN   VCM  CMC  IBCM            cmfb
.ends core
