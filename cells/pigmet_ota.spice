* Pigmet residue amplifier
.subckt pigmet_ota VDD VSS INP INN OUTP OUTN VCM IBIAS PH1 PH2
xamp VDD VSS INP INN OUTP OUTN IBIAS CMCTRL pigmet_ota_core
xcmfb VDD VSS OUTP OUTN VCM IBIAS CMCTRL PH1 PH2 pigmet_ota_cmfb
.ends pigmet_ota

* Folded cascode with resistive load
.subckt pigmet_ota_core VDD VSS INP INN OUTP OUTN IBIAS CMCTRL

* mirror IBIAS in 5 uA units
XMNREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ long unit for mirror accuracy, 10 uA
XMNPB VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ 10 uA into the PMOS reference
XMPREF VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1 m=2 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ lvt unit, 0.2 V saturation at 1 uA/um

* bias the NMOS cascodes
* The replica cascode sits on a triode device that puts the fold node near 0.3 V.
XMPBN VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1 m=2 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ 10 uA
XMNBK VBNC VBNC NBY VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58 $ cascode density at 10 uA
XMNBT NBY VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=1 AD=0.232 AS=0.232 PD=2.18 PS=2.18 $ narrow, sets the fold-node level

* bias the PMOS cascodes
XMNBP VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ 10 uA
XMPBK VBPC VBPC PBY VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ cascode density at 10 uA
XMPBT PBY VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2.3 L=1 AD=0.667 AS=0.667 PD=5.18 PS=5.18 $ sets 0.3 V across the top sources

* tail
* Only 24 units are placed because the higher drain voltage of the tail raises its share to 130 uA.
XMPT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1 m=24 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ 130 uA

* input pair
XMP1 FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 m=16 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ gm/Id near 14 for 0.9 mS at 65 uA
XMP2 FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 m=16 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ matches XMP1

* folding sources under common-mode control
XMNF1 FN CMCTRL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=26 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ 130 uA, 0.14 V saturation
XMNF2 FP CMCTRL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=26 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ matches XMNF1

* NMOS cascodes
XMNK1 OUTN VBNC FN VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 m=4 AD=3.48 AS=3.48 PD=24.58 PS=24.58 $ wide for 0.1 V saturation at 0.5 V out
XMNK2 OUTP VBNC FP VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 m=4 AD=3.48 AS=3.48 PD=24.58 PS=24.58 $ matches XMNK1

* PMOS sources and cascodes
XMPS1 SN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1 m=13 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ 65 uA
XMPS2 SP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1 m=13 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ matches XMPS1
XMPK1 OUTN VBPC SN VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=0.5 m=4 AD=4.35 AS=4.35 PD=30.58 PS=30.58 $ wide for 0.15 V saturation at 1.1 V out
XMPK2 OUTP VBPC SP VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=0.5 m=4 AD=4.35 AS=4.35 PD=30.58 PS=30.58 $ matches XMPK1

* differential load
XRL1 OUTP RMID VSS sky130_fd_pr__res_high_po W=0.69 L=344 $ 330 kohm in all, 40 dB with the cascode output resistance
XRL2 RMID OUTN VSS sky130_fd_pr__res_high_po W=0.69 L=344 $ second half of the load

* estimated wire load
CwFN FN VSS 3f
CwFP FP VSS 3f
CwTAIL TAIL VSS 3f
CwOUTP OUTP VSS 5f
CwOUTN OUTN VSS 5f
.ends pigmet_ota_core

* Switched-capacitor common-mode feedback
.subckt pigmet_ota_cmfb VDD VSS OUTP OUTN VCM VBN CMCTRL PH1 PH2

* make the clock complements
XMIN1 PH1B PH1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 AD=0.189 AS=0.189 PD=1.88 PS=1.88 $ small, drives four gates
XMIP1 PH1B PH1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 AD=0.377 AS=0.377 PD=3.18 PS=3.18 $ twice the NMOS width
XMIN2 PH2B PH2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 AD=0.189 AS=0.189 PD=1.88 PS=1.88 $ small, drives four gates
XMIP2 PH2B PH2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 AD=0.377 AS=0.377 PD=3.18 PS=3.18 $ twice the NMOS width

* sense the output common mode
XCCP OUTP CMCTRL sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33 $ 60 fF, small beside the 0.31 pF load
XCCN OUTN CMCTRL sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33 $ matches XCCP

* refresh capacitors
XCSP SAP SBP sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 $ 30 fF, half of the sense capacitor
XCSN SAN SBN sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 $ matches XCSP

* connect the refresh capacitors in phase 1
XT1N1 SAP PH1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT1P1 SAP PH1B OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT1N2 SAN PH1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT1P2 SAN PH1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT1N3 SBP PH1 CMCTRL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT1P3 SBP PH1B CMCTRL VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT1N4 SBN PH1 CMCTRL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT1P4 SBN PH1B CMCTRL VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size

* charge them to VCM minus the fold-source bias in phase 2
XT2N1 SAP PH2 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT2P1 SAP PH2B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT2N2 SAN PH2 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT2P2 SAN PH2B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT2N3 SBP PH2 VBN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT2P3 SBP PH2B VBN VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT2N4 SBN PH2 VBN VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size
XT2P4 SBN PH2B VBN VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum size

* estimated wire load
CwCMCTRL CMCTRL VSS 3f
.ends pigmet_ota_cmfb
