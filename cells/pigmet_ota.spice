* Pigmet residue amplifier
.subckt pigmet_ota VDD VSS INP INN OUTP OUTN VCM IBIAS PH1 PH2
xamp VDD VSS INP INN OUTP OUTN IBIAS CMCTRL VBREF pigmet_ota_core
xcmfb VDD VSS OUTP OUTN VCM VBREF CMCTRL PH1 PH2 pigmet_ota_cmfb
.ends pigmet_ota

* Folded cascode with resistive load
.subckt pigmet_ota_core VDD VSS INP INN OUTP OUTN IBIAS CMCTRL VBREF

* mirror IBIAS in 10 uA units
XMNREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ long unit for mirror accuracy, 10 uA
XMNPB VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ 10 uA into the PMOS reference
XMPREF VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1 m=2 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ lvt unit, 0.2 V saturation at 1 uA/um

* bias the degenerated folding sources
XMPNF VBNF VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1 m=2 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ 10 uA
XMNFK VBNF VBNC NFK VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 AD=0.87 AS=0.87 PD=6.58 PS=6.58 $ cascode copy, matches the fold-node voltage
XMNFR NFK VBNF NFR VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ one sixteenth of a folding source
XRNFR NFR VSS VSS sky130_fd_pr__res_high_po W=0.69 L=37.5 $ sixteen times the folding degeneration

* bias the degenerated top sources
XMNPT VBPT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ 10 uA
XMPTK VBPT VBPC PTK VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=0.5 AD=4.35 AS=4.35 PD=30.58 PS=30.58 $ cascode copy, matches the top source's drain
XMPTR PTK VBPT PTR VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 m=4 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ one quarter of a top source
XRPTR VDD PTR VSS sky130_fd_pr__res_high_po W=0.69 L=30 $ four times the top degeneration

* tail reference for the common-mode feedback
XMNTR VBREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ 10 uA
XMPTREF VBREF VBREF VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ one tail unit

* bias the NMOS cascodes
* The replica cascode sits on a triode device and a copy of the folding degeneration.
XMPBN VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1 m=2 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ 10 uA
XMNBK VBNC VBNC NBY VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 AD=3.48 AS=3.48 PD=24.58 PS=24.58 $ cascode density at 10 uA
XMNBT NBY VBNC NBR VSS sky130_fd_pr__nfet_01v8 W=2 L=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ triode, sets the folding source's drain margin
XRNB NBR VSS VSS sky130_fd_pr__res_high_po W=0.69 L=37.5 $ sixteen times the folding degeneration

* bias the PMOS cascodes
XMNBP VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=2 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ 10 uA
XMPBK VBPC VBPC PBY VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=0.5 AD=4.35 AS=4.35 PD=30.58 PS=30.58 $ cascode density at 10 uA
XMPBT PBY VBPC PBR VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=1 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ triode, sets the top source's drain margin
XRPB VDD PBR VSS sky130_fd_pr__res_high_po W=0.69 L=30 $ four times the top degeneration

* tail under common-mode control
XMPT TAIL CMCTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1 m=24 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ 235 uA

* input pair
XMP1 FN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 m=28 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ gm/Id near 13 at 120 uA
XMP2 FP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 m=28 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ matches XMP1

* degenerated folding sources
XMNF1 FN VBNF NF1 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 m=16 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ 160 uA
XMNF2 FP VBNF NF2 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 m=16 AD=1.74 AS=1.74 PD=12.58 PS=12.58 $ matches XMNF1
XRNF1 NF1 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=9.3 $ 0.18 V, sets most of the source noise
XRNF2 NF2 VSS VSS sky130_fd_pr__res_high_po W=2.85 L=9.3 $ matches XRNF1

* NMOS cascodes
XMNK1 OUTN VBNC FN VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 m=4 AD=3.48 AS=3.48 PD=24.58 PS=24.58 $ wide for 0.1 V saturation at 0.5 V out
XMNK2 OUTP VBNC FP VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 m=4 AD=3.48 AS=3.48 PD=24.58 PS=24.58 $ matches XMNK1

* degenerated top sources and PMOS cascodes
XRPS1 VDD PS1 VSS sky130_fd_pr__res_high_po W=0.69 L=6.3 $ 0.15 V at 48 uA
XRPS2 VDD PS2 VSS sky130_fd_pr__res_high_po W=0.69 L=6.3 $ matches XRPS1
XMPS1 SN VBPT PS1 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 m=19 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ 48 uA
XMPS2 SP VBPT PS2 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 m=19 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ 48 uA
XMPK1 OUTN VBPC SN VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=0.5 m=4 AD=4.35 AS=4.35 PD=30.58 PS=30.58 $ wide for 0.15 V saturation at 1.1 V out
XMPK2 OUTP VBPC SP VDD sky130_fd_pr__pfet_01v8_lvt W=15 L=0.5 m=4 AD=4.35 AS=4.35 PD=30.58 PS=30.58 $ matches XMPK1

* differential load
XRL1 OUTP RMID VSS sky130_fd_pr__res_high_po W=0.69 L=160 $ sets about 40 dB
XRL2 RMID OUTN VSS sky130_fd_pr__res_high_po W=0.69 L=160 $ second half of the load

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

* Leak the feedback gate to its reference through a pseudo-resistor, so that an
* operating point starts it at the tail bias instead of wherever a floating node lands.
XMPLK1 CMCTRL CMCTRL LKM LKM sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ minimum width, leaks below a nanoampere
XMPLK2 VBN VBN LKM LKM sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 AD=0.122 AS=0.122 PD=1.42 PS=1.42 $ back to back with XMPLK1

* estimated wire load
CwCMCTRL CMCTRL VSS 3f
.ends pigmet_ota_cmfb
