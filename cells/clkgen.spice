* clkgen: non-overlapping two-phase clock with early phases, EN synchronised to CLK, and a sleep state

* The gap between the phases comes from one ramp node S: a long PMOS charges the 30 um x 30 um MIM while
* the gated clock is high and a long NMOS discharges it while it is low. Phase 1 is S above the high
* threshold and phase 2 is S below the low one, so the two can never be high together. Every gate is
* an inverter, a transmission gate or a pass-gate AND or OR with a pull to one rail, so every node is
* driven; NMOS stacks were left out because the node between two off devices made ngspice fail at the
* trapezoidal rule (doc/clkgen.rst, "Bench").

* inverter
.subckt clkgen_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
.ends clkgen_inv

* output driver
.subckt clkgen_drv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
.ends clkgen_drv

* transmission gate, on while E is high
.subckt clkgen_pass A Y E EB VDD VSS
XN A E Y VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
XP A EB Y VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
.ends clkgen_pass

* Y = E ? A : 0
.subckt clkgen_and E EB A Y VDD VSS
XN A E Y VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
XP A EB Y VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
XZ Y EB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
.ends clkgen_and

* Y = E ? A : 1
.subckt clkgen_or E EB A Y VDD VSS
XN A E Y VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
XP A EB Y VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
XO Y E VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
.ends clkgen_or

* Y = S ? A : B
.subckt clkgen_mux S SB A B Y VDD VSS
XA A Y S SB VDD VSS clkgen_pass
XB B Y SB S VDD VSS clkgen_pass
.ends clkgen_mux

* latch, transparent while E is high: Y = not D, YB = D
.subckt clkgen_latch D Y YB E EB VDD VSS
XT D N E EB VDD VSS clkgen_pass
XI N Y VDD VSS clkgen_inv
XB Y YB VDD VSS clkgen_inv
XF YB N EB E VDD VSS clkgen_pass
.ends clkgen_latch

* threshold inverters of the ramp: a weak PMOS puts the low one near the NMOS threshold, a weak NMOS
* puts the high one near VDD less the PMOS threshold
.subckt clkgen_low A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
XN Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends clkgen_low
.subckt clkgen_high A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
.ends clkgen_high

.subckt clkgen CLK EN READY VCM P1 P1B P2S P2SB P2ES P2ESB T1V T1VB G1E G1EB G2E G2EB RUN VDD VSS
* CLK buffered in three pairs: the slave latch closes on the first pair, the master and SF open on the
* third. Asleep, with RUN low, the pairs stop with CLK low, so that their wiring is not charged at 4 kHz
XI0 CLK CLKB VDD VSS clkgen_drv
XI1 RUN RUNB CLKB CKB1 VDD VSS clkgen_or
XI2 CKB1 CK1 VDD VSS clkgen_drv
XI3 CK1 CKB2 VDD VSS clkgen_drv
XI4 CKB2 CK2 VDD VSS clkgen_drv
XI5 CK2 CKB3 VDD VSS clkgen_drv
XI6 CKB3 CK3 VDD VSS clkgen_drv

* EN and READY sampled at a rising edge of CLK into Q; L is the master latch
XEN EN ENB VDD VSS clkgen_inv
XD EN ENB READY D VDD VSS clkgen_and
XDB D DB VDD VSS clkgen_inv
XL DB L LB CKB3 CK3 VDD VSS clkgen_latch
XQ L QB Q CK1 CKB1 VDD VSS clkgen_latch

* gated clock CKI = CLK and L, from the master, so it never cuts a phase short
XCI CK1 CKB1 L CKI VDD VSS clkgen_and
XCIB CKI CKIB VDD VSS clkgen_inv

* sleep flag: SF takes QB at the falling edge, and SL = SF and not Q ends at the waking rising edge
XSF QB SFB SF CKB3 CK3 VDD VSS clkgen_latch
XSL QB Q SF SL VDD VSS clkgen_and
XNSL SL NSL VDD VSS clkgen_inv

* ramp: the long NMOS stays on while running and the short one switches it, so that its channel
* charge never lands on S; asleep its gate is low, against its gate current, and XSC holds S at VSS
XRP S CKIB VDD VDD sg13_lv_pmos w=0.15u l=28u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
XRNS S CKIB NR VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
XRN NR NSL VSS VSS sg13_lv_nmos w=0.15u l=100u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
XSC S SL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
XCS S VSS cap_cmim w=30u l=30u

* phases from the ramp's two thresholds
XTL S YLB VDD VSS clkgen_low
XYL YLB YL VDD VSS clkgen_inv
XTH S YHB VDD VSS clkgen_high
XYH YHB YH VDD VSS clkgen_inv
XP1B YH P1B VDD VSS clkgen_drv
XP1 P1B P1 VDD VSS clkgen_drv
XP2S YL P2S VDD VSS clkgen_drv
XP2SB P2S P2SB VDD VSS clkgen_drv

* early phases: each rises after its main phase's complement has switched and falls with the gated clock
XG1X CKI CKIB P1B G1X VDD VSS clkgen_or
XG1 G1X G1E VDD VSS clkgen_drv
XG1N G1E G1EN VDD VSS clkgen_drv
XE2X CKIB CKI P2SB E2X VDD VSS clkgen_or
XE2 E2X P2ES VDD VSS clkgen_drv
XE2B P2ES P2ESB VDD VSS clkgen_drv
XG2Q Q QB P2SB G2Q VDD VSS clkgen_or
XG2QI G2Q G2QI VDD VSS clkgen_inv
XG2Y CKB1 CK1 G2QI G2Y VDD VSS clkgen_and
XG2N G2Y G2EN VDD VSS clkgen_drv
XG2 G2EN G2E VDD VSS clkgen_drv

* sleep levels: T1V high, and the vgswitch dummy lines at VCM
XT1I NSL SL G1EN T1I VDD VSS clkgen_and
XT1 T1I T1V VDD VSS clkgen_drv
XT1B T1V T1VB VDD VSS clkgen_drv
XG1V SL NSL VCM G1EN G1EB VDD VSS clkgen_mux
XG2V SL NSL VCM G2EN G2EB VDD VSS clkgen_mux

* RUN = EN or not SL
XRI ENB EN NSL RUNI VDD VSS clkgen_or
XRB RUNI RUNB VDD VSS clkgen_drv
XRUN RUNB RUN VDD VSS clkgen_drv
.ends clkgen
