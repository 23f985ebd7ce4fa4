* ideal_ota: one-pole transconductor with the OTA's ports, for checking the settling measure
.subckt ota INP INN OUT IBIAS VCM EN VDD VSS
Gm VCM OUT INP INN 1u
* the bias current needs a path
Rbias IBIAS VSS 1meg
.ends ota
