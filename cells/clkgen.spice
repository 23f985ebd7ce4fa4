* clkgen: non-overlapping two-phase clock with early phases, EN synchronised to CLK, and a sleep state

* The NMOS of every inverter and delay element is a stack of two of the least size. Asleep with CLK
* running, an NMOS that is off with VDD across it leaks about 0.53 nA at ff, 85 C, 1.32 V, and a
* stack of two about 0.16 nA; a longer single NMOS leaks more in the kit's models, not less (1.6 nA
* at 0.2 um, 5.5 nA at 0.5 um). The pass gates keep a single NMOS: a stack there leaves a node between
* two off devices that only leakage holds, and ngspice failed on such nodes (doc/clkgen.rst, "Sleep
* supply").

* inverter
.subckt clkgen_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
XN Y A NS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS NS A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends clkgen_inv

* transmission gate, on while E is high
.subckt clkgen_pass A Y E EB VDD VSS
XN A E Y VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP A EB Y VDD sg13_lv_pmos w=0.15u l=1u ng=1
.ends clkgen_pass

* Y = S ? A : B, two transmission gates
.subckt clkgen_mux S SB A B Y VDD VSS
XNA A S Y VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPA A SB Y VDD sg13_lv_pmos w=0.15u l=1u ng=1
XNB B SB Y VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPB B S Y VDD sg13_lv_pmos w=0.15u l=1u ng=1
.ends clkgen_mux

* delay: X falls at once when A rises, and rises through the long PMOS into its capacitor when A
* falls; the keeper K (the inverse of X downstream) snaps it high once the next stage has switched
.subckt clkgen_delay A X K VDD VSS
XR X A VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1
XK X K VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
XN X A NS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS NS A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends clkgen_delay

* the same for an input that is low asleep: the long PMOS has its gate held high while RUN is low,
* so that its channel is off and draws no gate current, and XH holds X high instead
.subckt clkgen_delay_gated A X K RUN RUNB VDD VSS
XGNA A RUN G VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGPA A RUNB G VDD sg13_lv_pmos w=0.15u l=1u ng=1
XGNH VDD RUNB G VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGPH VDD RUN G VDD sg13_lv_pmos w=0.15u l=1u ng=1
XR X G VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1
XH X RUN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XK X K VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
XN X A NS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS NS A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends clkgen_delay_gated

.subckt clkgen CLK EN READY VCM P1 P1B P2S P2SB P2ES P2ESB T1V T1VB G1E G1EB G2E G2EB RUN VDD VSS
* input buffers
XICB CLK CLKB VDD VSS clkgen_inv
XICP CLKB CLKP VDD VSS clkgen_inv
XENB EN ENB VDD VSS clkgen_inv
XRDB READY READYB VDD VSS clkgen_inv

* EN latched while CLK is low and held from its rising edge; DB = not (EN and READY)
XDG EN ENB READYB VDD DB VDD VSS clkgen_mux
XLT CLKP T VDD VSS clkgen_inv
XLH T H VDD VSS clkgen_inv
XFT DB M T H VDD VSS clkgen_pass
XFI M Q VDD VSS clkgen_inv
XFQ Q QB VDD VSS clkgen_inv
XFF QB M H T VDD VSS clkgen_pass
XCM M VSS cap_cmim w=11u l=11u

* gated clock, CKG = CLK and Q
XGN CLKP CLKB Q VSS CKG VDD VSS clkgen_mux
XGI CKG CKGB VDD VSS clkgen_inv

* non-overlap: N1 = CKG and not P2L, N2 = not CKG and not P1L, each into a delay line
XN1 P2L P2LB VSS CKG N1 VDD VSS clkgen_mux
XN2 P1L P1LB P1LB CKGB N2 VDD VSS clkgen_mux
XA1 N1 A1 VDD VSS clkgen_inv
XE1R A1 X1 X1S VDD VSS clkgen_delay
XC1R X1 VSS cap_cmim w=35u l=35u
XE1F X1 X1S P1L RUN RUNB VDD VSS clkgen_delay_gated
XC1F X1S VSS cap_cmim w=30u l=30u
XP1L X1S P1L VDD VSS clkgen_inv
XP1B P1L P1LB VDD VSS clkgen_inv
XA2 N2 A2 VDD VSS clkgen_inv
XE2R A2 X2 X2S RUN RUNB VDD VSS clkgen_delay_gated
XC2R X2 VSS cap_cmim w=35u l=35u
XE2F X2 X2S P2L VDD VSS clkgen_delay
XC2F X2S VSS cap_cmim w=11u l=11u
XP2L X2S P2L VDD VSS clkgen_inv
XP2B P2L P2LB VDD VSS clkgen_inv

* early phases: each starts with its main phase and ends with its line's input
XE1 P1L P1LB N1 VSS PH1E VDD VSS clkgen_mux
XE1I PH1E PH1EB VDD VSS clkgen_inv
XE2 P2L P2LB N2 P2L PH2E VDD VSS clkgen_mux
XE2I PH2E PH2EB VDD VSS clkgen_inv

* sleep latch SA: set at a CLK rising edge with Q low, cleared by phi1e, and held set while EN and
* READY are both low; SET is held low once SB has risen, so it is quiet asleep
XSS CLKP CLKB QB CLKP SETC VDD VSS clkgen_mux
XSG SBB SB SETC SBB SET VDD VSS clkgen_mux
XSSB SET SETB VDD VSS clkgen_inv
XSP READY READYB SAF VDD SAP VDD VSS clkgen_mux
XSE EN ENB SAF SAP SAH VDD VSS clkgen_mux
XSR PH1E PH1EB PH1EB SAH SAR VDD VSS clkgen_mux
XSL SET SETB VDD SAR SA VDD VSS clkgen_mux
XSAB SA SAB VDD VSS clkgen_inv
XSAF SAB SAF VDD VSS clkgen_inv
XCSA SA VSS cap_cmim w=11u l=11u

* SB follows SA one delay later on entry and at once on wake, and SC follows SB the same way
XSBR SAB XB SBB RUN RUNB VDD VSS clkgen_delay_gated
XCB XB VSS cap_cmim w=35u l=35u
XSBY XB SBB VDD VSS clkgen_inv
XSBI SBB SB VDD VSS clkgen_inv
XSCR SBB XC SCB RUN RUNB VDD VSS clkgen_delay_gated
XCC XC VSS cap_cmim w=11u l=11u
XSCY XC SCB VDD VSS clkgen_inv

* RUN = EN or Q or not SC
XRQ Q QB Q SCB RQ VDD VSS clkgen_mux
XRE EN ENB EN RQ RUNI VDD VSS clkgen_mux
XRB RUNI RUNB VDD VSS clkgen_inv
XRD RUNB RUN VDD VSS clkgen_inv

* outputs and their complements
XOP1 P1LB P1 VDD VSS clkgen_inv
XOP1B P1L P1B VDD VSS clkgen_inv
XOP2 P2LB P2S VDD VSS clkgen_inv
XOP2B P2L P2SB VDD VSS clkgen_inv
XOE2 PH2EB P2ES VDD VSS clkgen_inv
XOE2B PH2E P2ESB VDD VSS clkgen_inv
XTN SB SBB VDD PH1E T1VI VDD VSS clkgen_mux
XTNI T1VI T1VN VDD VSS clkgen_inv
XOT T1VN T1V VDD VSS clkgen_inv
XOTB T1VI T1VB VDD VSS clkgen_inv
XOG1 PH1EB G1E VDD VSS clkgen_inv
XOG1D PH1E G1ED VDD VSS clkgen_inv
XOG1B SB SBB VCM G1ED G1EB VDD VSS clkgen_mux
XG2N PH2E PH2EB SAB VSS G2I VDD VSS clkgen_mux
XG2B G2I G2IB VDD VSS clkgen_inv
XOG2 G2IB G2E VDD VSS clkgen_inv
XOG2D G2I G2ED VDD VSS clkgen_inv
XOG2B SB SBB VCM G2ED G2EB VDD VSS clkgen_mux
.ends clkgen
