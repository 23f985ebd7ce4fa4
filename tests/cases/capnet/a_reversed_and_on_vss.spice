* two_caps.spice with one unit of CA reversed and one more on VSS, written for the capnet tests
.subckt two A_TOP A_BOT B_TOP B_BOT VSS
X0 A_TOP A_BOT cap_cmim l=7u w=7u
X1 A_BOT A_TOP cap_cmim l=7u w=7u
X2 B_TOP B_BOT cap_cmim l=16.55u w=4.44u
X3 VSS VSS cap_cmim l=7u w=7u
X4 A_TOP VSS cap_cmim l=7u w=7u
C0 A_TOP A_BOT 1.5e-15
C1 A_BOT A_TOP 0.5e-15
C2 B_BOT A_TOP 0.6e-15
C3 A_BOT B_TOP 0.4e-15
C4 B_TOP VSS 3e-15
C5 B_BOT B_TOP 1.5e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends two
