* ota: two-stage Miller OTA with a cascoded input pair and a sleep state
.subckt ota INP INN OUT IBIAS VCM EN VDD VSS
* bias stack: VBN for the sinks, the IBIAS node biases the cascode
XMB2 IBIAS IBIAS VBN VSS sg13_lv_nmos w=1u l=4u ng=1
XMB1 VBN VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
* input pair, ABBA, short and wide for the least gate leakage per um2 on INN
XM1A D1 INN TAIL VSS sg13_lv_nmos w=0.8u l=0.37u ng=1
XM1B D1 INN TAIL VSS sg13_lv_nmos w=0.8u l=0.37u ng=1
XM2A D2 INP TAIL VSS sg13_lv_nmos w=0.8u l=0.37u ng=1
XM2B D2 INP TAIL VSS sg13_lv_nmos w=0.8u l=0.37u ng=1
* cascode of the pair, ABBA, gates on N3 so that M1C is a diode
XM1CA N3 N3 D1 VSS sg13_lv_nmos w=2u l=1u ng=1
XM1CB N3 N3 D1 VSS sg13_lv_nmos w=2u l=1u ng=1
XM2CA N1 N3 D2 VSS sg13_lv_nmos w=2u l=1u ng=1
XM2CB N1 N3 D2 VSS sg13_lv_nmos w=2u l=1u ng=1
* tail, two fingers of the VBN mirror
XM5A TAIL VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XM5B TAIL VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
* PMOS mirror load on the switched supply SP
XM3 N3 N3 SP VDD sg13_lv_pmos w=4u l=8u ng=1
XM4 N1 N3 SP VDD sg13_lv_pmos w=4u l=8u ng=1
* output stage: six fingers on N1, cascoded sink of six fingers
XM6A OUT N1 SP VDD sg13_lv_pmos w=2u l=4u ng=1
XM6B OUT N1 SP VDD sg13_lv_pmos w=2u l=4u ng=1
XM6C OUT N1 SP VDD sg13_lv_pmos w=2u l=4u ng=1
XM6D OUT N1 SP VDD sg13_lv_pmos w=2u l=4u ng=1
XM6E OUT N1 SP VDD sg13_lv_pmos w=2u l=4u ng=1
XM6F OUT N1 SP VDD sg13_lv_pmos w=2u l=4u ng=1
XMC7A OUT IBIAS N7 VSS sg13_lv_nmos w=1u l=4u ng=1
XMC7B OUT IBIAS N7 VSS sg13_lv_nmos w=1u l=4u ng=1
XMC7C OUT IBIAS N7 VSS sg13_lv_nmos w=1u l=4u ng=1
XMC7D OUT IBIAS N7 VSS sg13_lv_nmos w=1u l=4u ng=1
XMC7E OUT IBIAS N7 VSS sg13_lv_nmos w=1u l=4u ng=1
XMC7F OUT IBIAS N7 VSS sg13_lv_nmos w=1u l=4u ng=1
XM7A N7 VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XM7B N7 VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XM7C N7 VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XM7D N7 VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XM7E N7 VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XM7F N7 VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
* Miller capacitor, top plate on N1 and bottom plate on OUT
XCC N1 OUT cap_cmim w=33u l=33u
* row-end dummies, off, source and drain on the net they sit beside
XDPA D1 VSS D1 VSS sg13_lv_nmos w=0.8u l=0.37u ng=1
XDPB D1 VSS D1 VSS sg13_lv_nmos w=0.8u l=0.37u ng=1
XDKA D1 VSS D1 VSS sg13_lv_nmos w=2u l=1u ng=1
XDKB D1 VSS D1 VSS sg13_lv_nmos w=2u l=1u ng=1
XDMA VSS VSS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XDMB VSS VSS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XDCA N7 VSS N7 VSS sg13_lv_nmos w=1u l=4u ng=1
XDCB VBN VSS VBN VSS sg13_lv_nmos w=1u l=4u ng=1
XDLA SP VDD SP VDD sg13_lv_pmos w=2u l=4u ng=1
XDLB SP VDD SP VDD sg13_lv_pmos w=2u l=4u ng=1
* EN inverter, its NMOS a stack of two for less leakage asleep
XMIP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMINA ENB EN NI VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMINB NI EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* sleep: bias gates to VSS, load supply open, tail and pair drains to VCM
XMSB VBN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSC IBIAS ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSH SP ENB VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XMST TAIL ENB VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSD1 D1 ENB VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSD2 D2 ENB VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* sleep switch, output to VCM
XMON OUT ENB VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOP OUT EN VCM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends ota
