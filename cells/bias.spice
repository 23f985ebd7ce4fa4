* bias: self-cascode current reference with start-up, gated by RUN, with READY
.subckt bias VDD VSS RUN IB1 IB2 READY
* RUN inverter, its NMOS a stack of two for less leakage asleep
XMIP RUNB RUN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMINA RUNB RUN NI VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMINB NI RUN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* PMOS mirror from the diode M3: M4 (two fingers) feeds M1, M5 feeds MH and MG, MO1 and MO2 the outputs
XMO1 IB1 VP VDD VDD sg13_lv_pmos w=1u l=5u ng=1
XM4A VN VP VDD VDD sg13_lv_pmos w=1u l=5u ng=1
XM3 VP VP VDD VDD sg13_lv_pmos w=1u l=5u ng=1
XM5 VH VP VDD VDD sg13_lv_pmos w=1u l=5u ng=1
XM4B VN VP VDD VDD sg13_lv_pmos w=1u l=5u ng=1
XMO2 IB2 VP VDD VDD sg13_lv_pmos w=1u l=5u ng=1
* weak-inversion pair: the diode M1 at twice the current of the eight fingers of M2, whose source is X
XM1 VN VN VSS VSS sg13_lv_nmos w=1.5u l=6u ng=1
XM2A D2 VN X VSS sg13_lv_nmos w=1.5u l=6u ng=1
XM2B D2 VN X VSS sg13_lv_nmos w=1.5u l=6u ng=1
XM2C D2 VN X VSS sg13_lv_nmos w=1.5u l=6u ng=1
XM2D D2 VN X VSS sg13_lv_nmos w=1.5u l=6u ng=1
XM2E D2 VN X VSS sg13_lv_nmos w=1.5u l=6u ng=1
XM2F D2 VN X VSS sg13_lv_nmos w=1.5u l=6u ng=1
XM2G D2 VN X VSS sg13_lv_nmos w=1.5u l=6u ng=1
XM2H D2 VN X VSS sg13_lv_nmos w=1.5u l=6u ng=1
* M2 is cascoded by MC2, so that its drain does not follow VDD; the diode MH over MG biases MC2
XMC2 VP VH D2 VSS sg13_lv_nmos w=1u l=2u ng=1
XMH VH VH VG VSS sg13_lv_nmos w=1u l=2u ng=1
* self-cascode: MR from X to VSS and MG from VG to X, six series fingers each, gates on VG
XMR1 X VG R1 VSS sg13_lv_nmos w=0.4u l=6u ng=1
XMR2 R1 VG R2 VSS sg13_lv_nmos w=0.4u l=6u ng=1
XMR3 R2 VG R3 VSS sg13_lv_nmos w=0.4u l=6u ng=1
XMR4 R3 VG R4 VSS sg13_lv_nmos w=0.4u l=6u ng=1
XMR5 R4 VG R5 VSS sg13_lv_nmos w=0.4u l=6u ng=1
XMR6 R5 VG VSS VSS sg13_lv_nmos w=0.4u l=6u ng=1
XMG1 VG VG G1 VSS sg13_lv_nmos w=0.4u l=6u ng=1
XMG2 G1 VG G2 VSS sg13_lv_nmos w=0.4u l=6u ng=1
XMG3 G2 VG G3 VSS sg13_lv_nmos w=0.4u l=6u ng=1
XMG4 G3 VG G4 VSS sg13_lv_nmos w=0.4u l=6u ng=1
XMG5 G4 VG G5 VSS sg13_lv_nmos w=0.4u l=6u ng=1
XMG6 G5 VG X VSS sg13_lv_nmos w=0.4u l=6u ng=1
* start-up: the chain MU (gates on VH) against MD (a mirror of M1); S is high while no current flows,
* and MS1 then pulls VP down and VH up, which charges the slow gates of MC2, MR and MG at once
XMUS SU RUNB VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
XMUA U1 VH SU VDD sg13_lv_pmos w=0.15u l=10u ng=1
XMUB U2 VH U1 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XMUC U3 VH U2 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XMUD U4 VH U3 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XMUE U5 VH U4 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XMUF S VH U5 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XMDA S VN VSS VSS sg13_lv_nmos w=1.5u l=6u ng=1
XMDB S VN VSS VSS sg13_lv_nmos w=1.5u l=6u ng=1
XMDC S VN VSS VSS sg13_lv_nmos w=1.5u l=6u ng=1
XMS1A VP S SS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS1B SS S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* asleep: VP to VDD, VN, VG, S and CT to VSS; CT also while S is high, so the timer starts after the kick
XMPG VP RUN VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
XMNN VN RUNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNG VG RUNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNS S RUNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNT CT RUNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNT2 CT S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* READY timer: a stack of four M1 fingers feeds the diode MTD, so that the ramp on CT never loads VP,
* and two series fingers of MTD's mirror charge CT; asleep MNF opens the stack and MPT holds T1 at VDD,
* because the long fingers and MTP would leak 1.5 nA at ff, 85 C
XMN3A T1 VN T2 VSS sg13_lv_nmos w=1.5u l=6u ng=1
XMN3B T2 VN T3 VSS sg13_lv_nmos w=1.5u l=6u ng=1
XMN3C T3 VN T4 VSS sg13_lv_nmos w=1.5u l=6u ng=1
XMN3D T4 VN T6 VSS sg13_lv_nmos w=1.5u l=6u ng=1
XMNF T6 RUN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPT T1 RUN VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
XMTPB CT T1 T5 VDD sg13_lv_pmos w=1u l=5u ng=1
XMTPA T5 T1 VDD VDD sg13_lv_pmos w=1u l=5u ng=1
XMTD T1 T1 VDD VDD sg13_lv_pmos w=1u l=5u ng=1
XCT CT VSS cap_cmim w=13u l=13u
* an inverter and a NOR of RB and S to READY, so that READY stays low while S is high, as it is
* while VDD ramps up and before the kick
XMRP1 RB CT VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
XMRN1A RB CT RS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRN1B RS CT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRP3 RP S VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XMRP2 READY RB RP VDD sg13_lv_pmos w=0.3u l=2u ng=1
XMRN2 READY RB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRN3 READY S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* row-end dummies, off, source and drain on the net they sit beside
XDSA T1 VSS T1 VSS sg13_lv_nmos w=1.5u l=6u ng=1
XDSB VSS VSS VSS VSS sg13_lv_nmos w=1.5u l=6u ng=1
XDPA X VSS X VSS sg13_lv_nmos w=1.5u l=6u ng=1
XDPB X VSS X VSS sg13_lv_nmos w=1.5u l=6u ng=1
XDRA VSS VSS VSS VSS sg13_lv_nmos w=0.4u l=6u ng=1
XDRB R3 VSS R3 VSS sg13_lv_nmos w=0.4u l=6u ng=1
XDCA D2 VSS D2 VSS sg13_lv_nmos w=1u l=2u ng=1
XDCB VG VSS VG VSS sg13_lv_nmos w=1u l=2u ng=1
XDTA CT VDD CT VDD sg13_lv_pmos w=1u l=5u ng=1
XDTB T1 VDD T1 VDD sg13_lv_pmos w=1u l=5u ng=1
XDMA IB1 VDD IB1 VDD sg13_lv_pmos w=1u l=5u ng=1
XDMB IB2 VDD IB2 VDD sg13_lv_pmos w=1u l=5u ng=1
.ends bias
